* Sixth-order Chebyshev-I channel filter: three Tow-Thomas sections, lowest Q first
* Values from faiqua.synthesis for the 0.1 dB prototype with a 5.0 MHz ripple-band edge, then
* every resistor 0.4 % shorter in value, trimmed at tt with the off-unit hold of the banks in
* place. The replica's resistors sit 0.9 % below section 3's, so that it locks at code 12 at
* tt. Lengths from faiqua.kit. Section 1 has a gain of 2, with R1 less the 500 Ohm source leg.
.subckt faiqua_filter inp inn outp outn d4 d3 d2 d1 d0 vcm ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* SECTION 1, f0 2.566 MHz, Q 0.599
xs1 inp inn s1p s1n d4 d3 d2 d1 d0 vcm ib1 ib2 vdd vss faiqua_biquad
+ r1w=10 r1l=34.18 r2w=8 r2l=47.49 r3w=6 r3l=59.75 r4w=6 r4l=59.75

* SECTION 2, f0 4.172 MHz, Q 1.332
xs2 s1p s1n s2p s2n d4 d3 d2 d1 d0 vcm ib3 ib4 vdd vss faiqua_biquad
+ r1w=8 r1l=48.71 r2w=8 r2l=65.37 r3w=8 r3l=48.71 r4w=8 r4l=48.71

* SECTION 3, f0 5.314 MHz, Q 4.633
xs3 s2p s2n outp outn d4 d3 d2 d1 d0 vcm ib5 ib6 vdd vss faiqua_biquad_hq
+ r1w=6 r1l=57.54 r2w=5 r2l=225.90 r3w=6 r3l=57.54 r4w=6 r4l=57.54
.ends faiqua_filter
