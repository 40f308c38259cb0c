* Sixth-order Chebyshev-I channel filter: three Tow-Thomas sections, lowest Q first
* Values from faiqua.synthesis for the 0.1 dB prototype with a 5.0 MHz ripple-band edge, then
* every resistor 0.4 % shorter in value, trimmed at tt with the off-unit hold of the banks in
* place. The replica's resistors sit 0.9 % below section 3's, so that it locks at code 12 at
* tt. Lengths from faiqua.kit. Section 1 has a gain of 2, with R1 less the 500 Ohm source leg.
.subckt faiqua_filter inp inn outp outn d4 d3 d2 d1 d0 vcm ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* SECTION 1, f0 2.566 MHz, Q 0.599
xs1 inp inn s1p s1n d4 d3 d2 d1 d0 vcm ib1 ib2 vdd vss faiqua_biquad
+ r1l=19.04 r2l=33.66 r3l=115.29 r4l=115.29

* SECTION 2, f0 4.172 MHz, Q 1.332
xs2 s1p s1n s2p s2n d4 d3 d2 d1 d0 vcm ib3 ib4 vdd vss faiqua_biquad
+ r1l=34.53 r2l=46.46 r3l=70.34 r4l=70.34

* SECTION 3, f0 5.314 MHz, Q 4.633
xs3 s2p s2n outp outn d4 d3 d2 d1 d0 vcm ib5 ib6 vdd vss faiqua_biquad_hq
+ r1l=54.89 r2l=259.06 r3l=54.89 r4l=54.89
.ends faiqua_filter
