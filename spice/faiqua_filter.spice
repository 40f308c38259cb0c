* Sixth-order Chebyshev-I channel filter: three Tow-Thomas sections, lowest Q first
* Values from faiqua.synthesis for the 0.1 dB prototype with a 5.0 MHz ripple-band edge, then
* every resistor 4.6 % lower in value for the extracted bank with the off-unit hold in place.
* The replica's resistors sit 1.9 % below section 3's, which puts its needed codes evenly
* inside the bank's range at the slow_hot and fast_cold corners. Lengths at 5.73 um from
* faiqua.kit, per strip. Section 1 has a gain of 2, with R1 less the 500 Ohm source leg.
.subckt faiqua_filter inp inn outp outn d4 d3 d2 d1 d0 vcm ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* SECTION 1, f0 2.566 MHz, Q 0.599
xs1 inp inn s1p s1n d4 d3 d2 d1 d0 vcm ib1 ib2 vdd vss faiqua_biquad
+ r1l=18.19 r2l=32.18 r3l=110.37 r4l=110.37

* SECTION 2, f0 4.172 MHz, Q 1.332
xs2 s1p s1n s2p s2n d4 d3 d2 d1 d0 vcm ib3 ib4 vdd vss faiqua_biquad
+ r1l=33.02 r2l=44.45 r3l=67.32 r4l=67.32

* SECTION 3, f0 5.314 MHz, Q 4.633
xs3 s2p s2n outp outn d4 d3 d2 d1 d0 vcm ib5 ib6 vdd vss faiqua_biquad_hq
+ r1l=52.52 r2l=248.06 r3l=106.32 r4l=106.32
.ends faiqua_filter
