* Bias block alone: output currents against the reference, and its supply current with pd high

vsupply vdd 0 {vdd}
iref 0 iin 10u
rrefout iin 0 10meg
vin iin ibias 0
ven en 0 {vdd}
vpd pd 0 0
xbias ibias en pd vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 faiqua_bias

* OP-AMP BIAS DIODES
vm1 ib1 d1 0
xload1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35
vm2 ib2 d2 0
xload2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35
vm3 ib3 d3 0
xload3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35
vm4 ib4 d4 0
xload4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35
vm5 ib5 d5 0
xload5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35
vm6 ib6 d6 0
xload6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35
vm7 ib7 d7 0
xload7 d7 d7 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35
vm8 ib8 d8 0
xload8 d8 d8 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35

.control
set num_threads=1

* CURRENT RATIOS
* Each output against twice the current that reaches the pin, so that the source's own
* 10 MOhm does not count against the mirrors.
op
let iin = i(vin)
let ratio1 = i(vm1) / (2 * iin)
let ratio2 = i(vm2) / (2 * iin)
let ratio3 = i(vm3) / (2 * iin)
let ratio4 = i(vm4) / (2 * iin)
let ratio5 = i(vm5) / (2 * iin)
let ratio6 = i(vm6) / (2 * iin)
let ratio7 = i(vm7) / (2 * iin)
let ratio8 = i(vm8) / (2 * iin)
let ratios = vector(8)
let ratios[0] = ratio1
let ratios[1] = ratio2
let ratios[2] = ratio3
let ratios[3] = ratio4
let ratios[4] = ratio5
let ratios[5] = ratio6
let ratios[6] = ratio7
let ratios[7] = ratio8
let err = vecmax(abs(ratios - 1)) * 100
let vcm_v = v(vcm)
let vhold_v = v(vhold)
let vdd_v = v(vdd)
echo "ratio_err_pct = $&err"
echo "vcm_v = $&vcm_v"
echo "vhold_v = $&vhold_v"

* POWER-DOWN
alter vpd dc = $&vdd_v
op
let idd_pd = -i(vsupply) * 1e9
echo "idd_pd_na = $&idd_pd"
.endc
.end
