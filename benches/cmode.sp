* Output common mode of the filter core, idle, at a mid code
.include $ROOT/spice/faiqua_biquad.spice
.include $ROOT/spice/faiqua_filter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

* IDLE SOURCE AND LOAD
vsrccm srccm 0 {vdd/2}
rsrcp srccm inp 500
rsrcn srccm inn 500
vwide wide 0 0
xfilter inp inn outp outn code4 code3 code2 code1 code0 wide vdd vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 faiqua_filter
rload outp outn 10k
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xfilter.s1p) v(xfilter.s1n) v(xfilter.s2p) v(xfilter.s2n)
tran 2n 3u 0 5n
let ocm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
let s1cm = (v(xfilter.s1p) + v(xfilter.s1n)) / 2 - v(vdd) / 2
let s2cm = (v(xfilter.s2p) + v(xfilter.s2n)) / 2 - v(vdd) / 2
meas tran ocm_avg avg ocm from=2u to=3u
meas tran s1cm_avg avg s1cm from=2u to=3u
meas tran s2cm_avg avg s2cm from=2u to=3u
let err = abs(ocm_avg) * 1000
let inner = max(abs(s1cm_avg), abs(s2cm_avg)) * 1000
echo "vocm_err_mv = $&err"
echo "inner_cm_err_mv = $&inner"
.endc
.end
