* Capacitor bank, C(k) at 5 MHz over the 32 codes

.param b0=0 b1=0 b2=0 b3=0 b4=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vvg vg 0 {vdd/2}
vvhold vhold 0 {0.72*vdd}
vtop top 0 dc {vdd/2} ac 1

* CODE BITS
vd0 d0 0 {b0*vdd}
vd1 d1 0 {b1*vdd}
vd2 d2 0 {b2*vdd}
vd3 d3 0 {b3*vdd}
vd4 d4 0 {b4*vdd}

xbank top vg d4 d3 d2 d1 d0 vdd vhold vdd 0 faiqua_capbank

.control
set num_threads=1
set freq = 5e6
setplot const
let cap = vector(32)
let valid = 1
set previous = $curplot

* CODE SWEEP
* Each code gets its own .ac plot. A failed analysis leaves the old plot current,
* so the plot name is checked before its current is read. The current is read into vg,
* so the bottom plate's parasitic from top to the substrate is not counted.
let code = 0
while code < 32
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  ac lin 1 $freq $freq
  strcmp same $curplot $previous
  if $same = 0
    echo "bank: .ac failed at code $&code"
    let valid = 0
  else
    let cap[code] = imag(i(vvg)) / (2 * pi * $freq)
    if cap[code] gt 0
    else
      echo "bank: no capacitance at code $&code"
      let valid = 0
    end
  end
  set previous = $curplot
  let code = code + 1
end

* STEP AND SPAN
let middle = cap[16]
let step = 0
let k = 0
while k < 31
  let low = cap[k]
  let high = cap[k + 1]
  if abs(low / middle - 1) le 0.25 & abs(high / middle - 1) le 0.25
    let ratio = high / low - 1
    if ratio gt step
      let step = ratio
    end
  end
  let k = k + 1
end
let below = 1 - cap[0] / middle
let above = cap[31] / middle - 1
let span = below
if above lt below
  let span = above
end

if valid
  let step_pct = 100 * step
  let span_pct = 100 * span
  let c0_pf = 1e12 * cap[0]
  let c12_pf = 1e12 * cap[12]
  let c16_pf = 1e12 * cap[16]
  let c31_pf = 1e12 * cap[31]
  echo "step_pct = $&step_pct"
  echo "span_pct = $&span_pct"
  echo "c0_pf = $&c0_pf"
  echo "c12_pf = $&c12_pf"
  echo "c16_pf = $&c16_pf"
  echo "c31_pf = $&c31_pf"

  * C AGAINST CODE
  setplot new
  let code = vector(32)
  let capacitance = const.cap
  setscale code
  set wr_vecnames
  set wr_singlescale
  wrdata capacitance.txt capacitance
else
  quit 1
end
.endc
.end
