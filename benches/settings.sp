* Both settings of the filter at one code, untuned: the ratio of their -3 dB frequencies
.include $ROOT/spice/faiqua_biquad.spice
.include $ROOT/spice/faiqua_filter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param wideon=0

vsupply vdd 0 {vdd}
iref 0 ibias 10u
rrefout ibias 0 10meg
xbias ibias 0 0 vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 faiqua_bias

* CODE 12
vcode4 c4 0 0
vcode3 c3 0 {vdd}
vcode2 c2 0 {vdd}
vcode1 c1 0 0
vcode0 c0 0 0
xb4 c4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_8
xb3 c3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_8
xb2 c2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_8
xb1 c1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_8
xb0 c0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_8
vwide wide 0 {wideon*vdd}

* SOURCE AND LOAD
vin emf 0 dc 0 ac 1
vsrccm srccm 0 {vdd/2}
esrcp srcp srccm emf 0 0.5
esrcn srcn srccm emf 0 -0.5
rsrcp srcp inp 500
rsrcn srcn inn 500
xfilter inp inn outp outn code4 code3 code2 code1 code0 wide vdd vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 faiqua_filter
rload outp outn 10k
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn)

* NARROW
ac dec 50 10k 40meg
let hdiff = v(outp) - v(outn)
wrdata narrow.txt hdiff
ac dec 1000 2.5meg 9meg
let hdiff = v(outp) - v(outn)
wrdata narrow_edge.txt hdiff

* WIDE
alterparam wideon = 1
reset
ac dec 50 10k 40meg
let hdiff = v(outp) - v(outn)
wrdata wide.txt hdiff
ac dec 1000 5meg 18meg
let hdiff = v(outp) - v(outn)
wrdata wide_edge.txt hdiff
.endc
.end
