* Comparator decisions and their hold through reset, with the replica's swing at its input
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* CLOCK
* 20 MHz, as in the loop, through the clock buffers of faiqua_top; rising edges near 50.8 ns + k 50 ns
vref refsrc 0 pulse(0 {vdd} 50n 1n 1n 24n 50n)
rref refsrc refclk 50
xclk0 refclk 0 0 vdd vdd clka sky130_fd_sc_hd__clkbuf_2
xclk1 clka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cwclk clk 0 40f

* INPUTS
* A 4.7 MHz sine of 0.4 V peak differential, the replica's swing, through 100 Ohm a side: at the
* twelve edges it is 399, 65.6, -386.6, -138.4, 360.6, 206.3, -321.8, -266.9, 271.5, 318.0,
* -211.7 and -357.8 mV, so every decision has one right answer and the second is as small as
* the one that a loop lost. A steady 5 mV pair must give one answer, either, at every edge.
.param famp=0.4 fsin=4.7e6
vcm cm 0 {vdd/2}
bsp rp1 0 v={vdd/2 + famp/2*sin(2*pi*fsin*time)}
bsn rn1 0 v={vdd/2 - famp/2*sin(2*pi*fsin*time)}
rrp rp1 rp 100
rrn rn1 rn 100
vsp1 sp1 cm 2.5m
vsn1 sn1 cm -2.5m
rsp sp1 sp 100
rsn sn1 sn 100

xcmp rp rn clk en out vdd 0 faiqua_comparator
xcms sp sn clk en outs vdd 0 faiqua_comparator
* each output drives a synchroniser flip-flop, as in the logic
xsync1 out clk 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xsync2 outs clk 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1

.tran 5p 610n 0 20p

* Before each next edge (1 ns ahead), through the reset between, the output must still give the
* sign of the input at the edge before: a miss counts one.
.meas tran o0 find v(out) at=99.8n
.meas tran e0 param='o0 < vdd/2'
.meas tran o1 find v(out) at=149.8n
.meas tran e1 param='o1 < vdd/2'
.meas tran o2 find v(out) at=199.8n
.meas tran e2 param='o2 > vdd/2'
.meas tran o3 find v(out) at=249.8n
.meas tran e3 param='o3 > vdd/2'
.meas tran o4 find v(out) at=299.8n
.meas tran e4 param='o4 < vdd/2'
.meas tran o5 find v(out) at=349.8n
.meas tran e5 param='o5 < vdd/2'
.meas tran o6 find v(out) at=399.8n
.meas tran e6 param='o6 > vdd/2'
.meas tran o7 find v(out) at=449.8n
.meas tran e7 param='o7 > vdd/2'
.meas tran o8 find v(out) at=499.8n
.meas tran e8 param='o8 < vdd/2'
.meas tran o9 find v(out) at=549.8n
.meas tran e9 param='o9 < vdd/2'
.meas tran o10 find v(out) at=599.8n
.meas tran e10 param='o10 > vdd/2'
.meas tran swing_small pp v(outs) from=60n to=610n
.meas tran cmp_misses param='e0 + e1 + e2 + e3 + e4 + e5 + e6 + e7 + e8 + e9 + e10 + (swing_small > vdd/2)'
.end
