* Comparator delay from the IP's clock buffer output to cmp, large and small inputs
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vin=0.5

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* CLOCK
* 20 MHz, 1 ns edges, 50 Ohm driver, into the clock buffer of faiqua_top
vref refsrc 0 pulse(0 {vdd} 100n 1n 1n 24n 50n)
rref refsrc refclk 50
xclk0 refclk 0 0 vdd vdd clka sky130_fd_sc_hd__clkbuf_2
xclk1 clka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* the logic's clock root and the wire of faiqua_top
xclkroot clk 0 0 vdd vdd clkroot sky130_fd_sc_hd__clkbuf_1
cwclk clk 0 40f

* INPUT
* The sign of rp - rn flips in every low phase of the clock, so cmp toggles on every rising
* edge; the replica's op-amps drive it through 100 Ohm.
vdiff diff 0 pulse({-vin} {vin} 137n 0.5n 0.5n 49.5n 100n)
vcm cm 0 {vdd/2}
erp rpsrc cm diff 0 0.5
ern rnsrc cm diff 0 -0.5
rrp rpsrc rp 100
rrn rnsrc rn 100

xcmp rp rn clk en cmp vdd 0 faiqua_comparator

* LOAD
* a synchroniser flip-flop's D pin and its wire
xsync cmp clk 0 0 vdd vdd syncq sky130_fd_sc_hd__dfxtp_1
cwcmp cmp 0 10f

.tran 5p 460n 0 20p

* edges at 300, 350, 400 and 450 ns; cmp falls after the first and third
.meas tran fall1 trig v(clk) val={vdd/2} td=295n rise=1 targ v(cmp) val={vdd/2} td=295n fall=1
.meas tran rise1 trig v(clk) val={vdd/2} td=345n rise=1 targ v(cmp) val={vdd/2} td=345n rise=1
.meas tran fall2 trig v(clk) val={vdd/2} td=395n rise=1 targ v(cmp) val={vdd/2} td=395n fall=1
.meas tran rise2 trig v(clk) val={vdd/2} td=445n rise=1 targ v(cmp) val={vdd/2} td=445n rise=1
.meas tran delay_min_ns param='1e9 * min(min(rise1, fall1), min(rise2, fall2))'
.meas tran delay_max_ns param='1e9 * max(max(rise1, fall1), max(rise2, fall2))'
.end
