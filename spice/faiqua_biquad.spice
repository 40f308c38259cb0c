* Fully differential Tow-Thomas low-pass biquad
* inp/inn feed the lossy integrator through R1, R2 damps it, R4 couples the output integrator
* and R3 closes the loop with crossed wires for the inversion. The low-pass output is the
* output integrator's. Every res_high_po is drawn at the kit's 5.73 um width, and a length
* parameter is the length of one strip.

.subckt faiqua_biquad inp inn outp outn d4 d3 d2 d1 d0 h4 h3 h2 h1 h0 hen wide en vcm vhold iba ibb vdd vss
+ r1l=17.60 r2l=31.48 r3l=108.02 r4l=108.02 rql=25.60

* LOSSY INTEGRATOR
xa1 a1p a1n b1p b1n vcm iba en vdd vss faiqua_opamp
xr1p inp a1n vss sky130_fd_pr__res_high_po w=5.73 l={r1l} $ R1 sets the section gain, one strip at the kit width
xr1n inn a1p vss sky130_fd_pr__res_high_po w=5.73 l={r1l}
xr2p b1p a1n vss sky130_fd_pr__res_high_po w=5.73 l={r2l} $ R2 sets Q, one strip at the kit width
xr2n b1n a1p vss sky130_fd_pr__res_high_po w=5.73 l={r2l}
* The wide setting doubles each op-amp's lag against the section's f0, and the lag raises Q.
* Rq across R2, switched in at the virtual-ground end, takes R2's conductance 7.5 % up.
xrqp b1p qp vss sky130_fd_pr__res_high_po w=0.35 l={rql} $ Rq is 13.3 R2, so R2 in parallel falls to 0.93 R2
xrqn b1n qn vss sky130_fd_pr__res_high_po w=0.35 l={rql}
xsqp qp wide a1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.6 kOhm on, under 3 % of the smallest Rq
xsqn qn wide a1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two whole banks on each side, each as a first and a second half
xc1pa b1p a1n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc1pb b1p a1n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc1pc b1p a1n h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank
xc1pd b1p a1n h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank
xc1na b1n a1p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc1nb b1n a1p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc1nc b1n a1p h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank
xc1nd b1n a1p h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank

* OUTPUT INTEGRATOR
xa2 a2p a2n outp outn vcm ibb en vdd vss faiqua_opamp
xr4pa b1p a2n vss sky130_fd_pr__res_high_po w=5.73 l={r4l} $ R4 sets f0, two strips for 300 um2
xr4pb b1p a2n vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xr4na b1n a2p vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xr4nb b1n a2p vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xc2pa outp a2n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2pb outp a2n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2pc outp a2n h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank
xc2pd outp a2n h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank
xc2na outn a2p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2nb outn a2p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2nc outn a2p h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank
xc2nd outn a2p h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank

* LOOP
* R3 and R4 are each two equal strips in parallel, since section 2's would take under 200 um2
* as one strip at 5.73 um. Section 1 shares the subcircuit and its pairs.
xr3pa outp a1p vss sky130_fd_pr__res_high_po w=5.73 l={r3l} $ R3 sets f0, two strips for 300 um2
xr3pb outp a1p vss sky130_fd_pr__res_high_po w=5.73 l={r3l}
xr3na outn a1n vss sky130_fd_pr__res_high_po w=5.73 l={r3l}
xr3nb outn a1n vss sky130_fd_pr__res_high_po w=5.73 l={r3l}

* ESTIMATED WIRE LOAD
cwa1p a1p vss 30f
cwa1n a1n vss 30f
cwb1p b1p vss 60f
cwb1n b1n vss 60f
cwa2p a2p vss 30f
cwa2n a2n vss 30f
cwo2p outp vss 60f
cwo2n outn vss 60f
.ends faiqua_biquad

* High-Q section: the same loop with one whole bank on each side of each integrator, as a
* first and a second half. R3 and R4 are
* drawn as the replica's pairs, since one strip of the replica's would take under 300 um2.
.subckt faiqua_biquad_hq inp inn outp outn d4 d3 d2 d1 d0 h4 h3 h2 h1 h0 hen wide en vcm vhold iba ibb vdd vss
+ r1l=51.40 r2l=242.83 r3l=104.06 r4l=104.06 rql=197.12

* LOSSY INTEGRATOR
xa1 a1p a1n b1p b1n vcm iba en vdd vss faiqua_opamp
xr1p inp a1n vss sky130_fd_pr__res_high_po w=5.73 l={r1l} $ R1 sets the section gain, one strip at the kit width
xr1n inn a1p vss sky130_fd_pr__res_high_po w=5.73 l={r1l}
xr2p b1p a1n vss sky130_fd_pr__res_high_po w=5.73 l={r2l} $ R2 sets Q, one strip at the kit width
xr2n b1n a1p vss sky130_fd_pr__res_high_po w=5.73 l={r2l}
* The wide setting doubles each op-amp's lag against the section's f0, and the lag raises Q.
* Rq across R2, switched in at the virtual-ground end, takes R2's conductance 7.5 % up.
xrqp b1p qp vss sky130_fd_pr__res_high_po w=0.35 l={rql} $ Rq is 13.3 R2, so R2 in parallel falls to 0.93 R2
xrqn b1n qn vss sky130_fd_pr__res_high_po w=0.35 l={rql}
xsqp qp wide a1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.6 kOhm on, under 3 % of the smallest Rq
xsqn qn wide a1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1pa b1p a1n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc1pb b1p a1n h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank
xc1na b1n a1p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc1nb b1n a1p h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank

* OUTPUT INTEGRATOR
xa2 a2p a2n outp outn vcm ibb en vdd vss faiqua_opamp
xr4pa b1p a2n vss sky130_fd_pr__res_high_po w=5.73 l={r4l} $ R4 sets f0, two strips for 300 um2
xr4pb b1p a2n vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xr4na b1n a2p vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xr4nb b1n a2p vss sky130_fd_pr__res_high_po w=5.73 l={r4l}
xc2pa outp a2n d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2pb outp a2n h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank
xc2na outn a2p d4 d3 d2 d1 d0 vdd vhold vdd vss faiqua_capbank
xc2nb outn a2p h4 h3 h2 h1 h0 hen vhold vdd vss faiqua_capbank

* LOOP
xr3pa outp a1p vss sky130_fd_pr__res_high_po w=5.73 l={r3l} $ R3 sets f0, two strips for 300 um2
xr3pb outp a1p vss sky130_fd_pr__res_high_po w=5.73 l={r3l}
xr3na outn a1n vss sky130_fd_pr__res_high_po w=5.73 l={r3l}
xr3nb outn a1n vss sky130_fd_pr__res_high_po w=5.73 l={r3l}

* ESTIMATED WIRE LOAD
cwa1p a1p vss 30f
cwa1n a1n vss 30f
cwb1p b1p vss 40f
cwb1n b1n vss 40f
cwa2p a2p vss 30f
cwa2n a2n vss 30f
cwo2p outp vss 40f
cwo2n outn vss 40f
.ends faiqua_biquad_hq
