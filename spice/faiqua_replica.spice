* Tuning replica: the high-Q section with net negative damping, so that it oscillates at its f0
* R1 stays in place so that the op-amps see the same feedback factor as in the filter. Its two
* halves meet at a node of their own, not at vcm, so the replica never pulls DC current from
* the vcm divider.
.subckt faiqua_replica outp outn d4 d3 d2 d1 d0 vcm vhold iba ibb en pdb vdd vss
+ r1l=51.89 r2l=245.17 r3l=105.07 r4l=105.07

* LOSSY INTEGRATOR
xa1 a1p a1n b1p b1n vcm iba en vdd vss faiqua_opamp
xr1p r1c a1n vss sky130_fd_pr__res_high_po w=5.73 l={r1l} $ as section 3, for the same feedback factor
xr1n r1c a1p vss sky130_fd_pr__res_high_po w=5.73 l={r1l}
xr2p b1p a1n vss sky130_fd_pr__res_high_po w=5.73 l={r2l} $ as section 3, the pair below sets the net damping
xr2n b1n a1p vss sky130_fd_pr__res_high_po w=5.73 l={r2l}
xc1pa b1p a1n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank $ both halves always in, since the replica runs in the narrow setting
xc1pb b1p a1n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc1na b1n a1p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc1nb b1n a1p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank

* NEGATIVE DAMPING AND AMPLITUDE
* A cross-connected lvt pair pulls current out of the opposite summing node, a negative
* conductance of gm/2 that beats 1/R2 by a wide margin, so the loop starts fast. Once the pair
* switches fully its current saturates, and the amplitude settles where the fundamental of
* the switched tail current equals the loss in R2. The tail current, not a diode threshold,
* then sets the amplitude, so it holds over temperature.
xmgp a1n b1p ngt vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmgn a1p b1n ngt vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* twice the op-amp's 4 um bias diode for 40 uA
xmgt ngt iba vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9.2 ps=17.2
* pfet sources return the pair's 20 uA per side to the summing nodes
xmpb pb iba vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 nf=1 ad=1.3 as=1.3 pd=9.6 ps=9.6
xmpsp a1n pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 nf=1 ad=1.3 as=1.3 pd=9.6 ps=9.6
xmpsn a1p pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 nf=1 ad=1.3 as=1.3 pd=9.6 ps=9.6

* OUTPUT INTEGRATOR
xa2 a2p a2n outp outn vcm ibb en vdd vss faiqua_opamp
xr4pa b1p a2n vss sky130_fd_pr__res_high_po w=5.73 l={r4l} $ R4 sets f0, two strips as in section 3
xr4pb b1p a2n vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xr4na b1n a2p vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xr4nb b1n a2p vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xc2pa outp a2n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2pb outp a2n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2na outn a2p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2nb outn a2p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank

* LOOP
xr3pa outp a1p vss sky130_fd_pr__res_high_po w=5.73 l={r3l} $ R3 sets f0, two strips as in section 3
xr3pb outp a1p vss sky130_fd_pr__res_high_po w=5.73 l={r3l}
xr3na outn a1n vss sky130_fd_pr__res_high_po w=5.73 l={r3l}
xr3nb outn a1n vss sky130_fd_pr__res_high_po w=5.73 l={r3l}

* START
* While en is low, 100 kOhm pulls set outp low and outn high through the resistor chain of the
* loop, about 110 mV apart at 8 uA. The charge left on the output integrator starts the
* oscillation at once on enable, and always with the same phase, since the simulator adds no
* noise to kick a balanced loop. The upper pull returns to pdb rather than vdd, so that with pd
* high both pulls sit at vss and the 7 uA through the loop stops.
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpcp outp enb pkp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrkp pkp vss vss sky130_fd_pr__res_high_po w=0.35 l=107
xpcn outn en pkn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrkn pdb pkn vss sky130_fd_pr__res_high_po w=0.35 l=107

* ESTIMATED WIRE LOAD
cwa1p a1p vss 30f
cwa1n a1n vss 30f
cwb1p b1p vss 40f
cwb1n b1n vss 40f
cwa2p a2p vss 30f
cwa2n a2n vss 30f
cwo2p outp vss 40f
cwo2n outn vss 40f
.ends faiqua_replica
