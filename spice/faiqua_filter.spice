* Sixth-order Chebyshev-I channel filter: three Tow-Thomas sections, lowest Q first
* Values from faiqua.synthesis for the 0.1 dB prototype with a 5.0 MHz ripple-band edge, then
* every resistor 6.7 % lower in value, which centres the tuned edge over the corners with the
* extracted bank, its off units leaked to vhold and its switches leading the phase.
* The replica's resistors are 1.0 % above section 3's, which puts the typical needed code
* within a count of TARGET at code 12 and the extreme corners' near the two ends of the bank.
* Lengths at 5.73 um from faiqua.kit, per strip. Section 1 has a gain of 2, with R1 less the
* 500 Ohm source leg.
.subckt faiqua_filter inp inn outp outn d4 d3 d2 d1 d0 wide en vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* SECOND HALVES
* The wide setting opens every second half bank, C0 and units alike, so each integrator's
* capacitance halves at the same code and the edge doubles with no new search.
xhalf4 wide d4 vss vss vdd vdd h4 sky130_fd_sc_hd__and2b_4 $ twenty bit-4 switches of 80 um
xhalf3 wide d3 vss vss vdd vdd h3 sky130_fd_sc_hd__and2b_2
xhalf2 wide d2 vss vss vdd vdd h2 sky130_fd_sc_hd__and2b_2
xhalf1 wide d1 vss vss vdd vdd h1 sky130_fd_sc_hd__and2b_2
xhalf0 wide d0 vss vss vdd vdd h0 sky130_fd_sc_hd__and2b_2
xhalfen wide vss vss vdd vdd hen sky130_fd_sc_hd__inv_8 $ twenty C0 switches of 190 um

* SECTION 1, f0 2.566 MHz, Q 0.599
xs1 inp inn s1p s1n d4 d3 d2 d1 d0 h4 h3 h2 h1 h0 hen wide en vcm vhold ib1 ib2 vdd vss faiqua_biquad
+ r1l=17.60 r2l=31.48 r3l=108.02 r4l=108.02 rql=25.60

* SECTION 2, f0 4.172 MHz, Q 1.332
xs2 s1p s1n s2p s2n d4 d3 d2 d1 d0 h4 h3 h2 h1 h0 hen wide en vcm vhold ib3 ib4 vdd vss faiqua_biquad
+ r1l=32.30 r2l=43.49 r3l=65.88 r4l=65.88 rql=35.35

* SECTION 3, f0 5.314 MHz, Q 4.633
xs3 s2p s2n outp outn d4 d3 d2 d1 d0 h4 h3 h2 h1 h0 hen wide en vcm vhold ib5 ib6 vdd vss faiqua_biquad_hq
+ r1l=51.40 r2l=242.83 r3l=104.06 r4l=104.06 rql=197.12
.ends faiqua_filter
