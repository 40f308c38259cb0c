* Op-amp open-loop gain, tail voltage and current, loaded as the section 3 output integrator

vsupply vdd 0 {vdd}
vamp vdda 0 {vdd}
iref 0 ibias 10u
rrefout ibias 0 10meg
xbias ibias 0 0 vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 faiqua_bias

* DC FEEDBACK, AC DRIVE
* The inductors close the loop at DC only, so the outputs sit at vcm and the AC gain is open-loop.
lfbp outp inn 1e6
lfbn outn inp 1e6
ep srcp vcm drive 0 0.5
en srcn vcm drive 0 -0.5
vdrive drive 0 dc 0 ac 1
cinp srcp inp 1
cinn srcn inn 1

xamp inp inn outp outn vcm ib1 vdd vdda 0 faiqua_opamp

* LOAD
* returned to a mid-supply source, so that the load does not pull the bias block's vcm
vmid mid 0 {vdd/2}
cloadp outp 0 3.1p
cloadn outn 0 3.1p
rloadp outp mid 3.2k
rloadn outn mid 3.2k

.control
set num_threads=1
op
let tail_v = v(xamp.tail)
let idd_ma = -i(vamp) * 1000
let ocm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
echo "tail_v = $&tail_v"
echo "idd_ma = $&idd_ma"
echo "ocm_err_mv = $&ocm_mv"
ac lin 29 2.5meg 5.3meg
let gain = db(v(outp) - v(outn))
meas ac gain_2m5_db find gain at=2.5meg
meas ac gain_5m3_db find gain at=5.3meg
.endc
.end
