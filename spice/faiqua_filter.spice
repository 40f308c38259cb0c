* Sixth-order Chebyshev-I channel filter: three Tow-Thomas sections, lowest Q first
* Values from faiqua.synthesis for the 0.1 dB prototype with a 5.0 MHz ripple-band edge, then
* every resistor 6.7 % lower in value, which centres the tuned edge over the corners with the
* extracted bank, its off units leaked to vhold and its switches leading the phase.
* The replica's resistors are 1.0 % above section 3's, which puts the typical needed code
* within a count of TARGET at code 12 and the extreme corners' near the two ends of the bank.
* Lengths at 5.73 um from faiqua.kit, per strip. Section 1 has a gain of 2, with R1 less the
* 500 Ohm source leg.
.subckt faiqua_filter inp inn outp outn d4 d3 d2 d1 d0 vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* SECTION 1, f0 2.566 MHz, Q 0.599
xs1 inp inn s1p s1n d4 d3 d2 d1 d0 vcm vhold ib1 ib2 vdd vss faiqua_biquad
+ r1l=17.60 r2l=31.48 r3l=108.02 r4l=108.02

* SECTION 2, f0 4.172 MHz, Q 1.332
xs2 s1p s1n s2p s2n d4 d3 d2 d1 d0 vcm vhold ib3 ib4 vdd vss faiqua_biquad
+ r1l=32.30 r2l=43.49 r3l=65.88 r4l=65.88

* SECTION 3, f0 5.314 MHz, Q 4.633
xs3 s2p s2n outp outn d4 d3 d2 d1 d0 vcm vhold ib5 ib6 vdd vss faiqua_biquad_hq
+ r1l=51.40 r2l=242.83 r3l=104.06 r4l=104.06
.ends faiqua_filter
