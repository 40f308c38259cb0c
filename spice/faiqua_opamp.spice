* Fully differential two-stage Miller op-amp with cross-coupled Rf-Cf compensation
* ad, as, pd and ps are those of the drawn 0.35 um contact strips (layout/faiqua_layout.py),
* each shared strip split evenly between the fingers beside it, as Magic extracts them
.subckt faiqua_opamp inp inn outp outn vcm ib en vdd vss

* BIAS
* 20 uA from faiqua_bias; every nfet current source mirrors this diode
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=0.7 as=0.7 pd=4.35 ps=4.35

* INPUT PAIR
* lvt pair keeps the tail above 0.2 V at slow_cold; 85 um puts 260 uA at gm/Id near 15 for 4 mS;
* 20 fingers of 4.25 um, drawn as ten two-finger units each in ABBA order about the axis
xm1p x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=85 l=0.5 nf=20 ad=14.9 as=14.9 pd=92 ps=92
xm1n x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=85 l=0.5 nf=20 ad=14.9 as=14.9 pd=92 ps=92
* 26 times the bias diode for 520 uA; long enough for a high tail impedance
xm0 tail ib vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=26 ad=18.2 as=18.2 pd=113 ps=113

* FIRST-STAGE LOADS
* 3.25 times the CMFB diode, so its 80 uA gives 260 uA; L = 1 for output resistance;
* 12 fingers of 4.875 um, six two-finger units each in ABBA order
xm3p x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=58.5 l=1 nf=12 ad=10.2 as=10.2 pd=62.7 ps=62.7
xm3n x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=58.5 l=1 nf=12 ad=10.2 as=10.2 pd=62.7 ps=62.7

* OUTPUT STAGE
* pfet at 400 uA near gm/Id 6; short channel keeps its gate load low
xm5p outp x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=10.5 as=10.5 pd=64.2 ps=64.2
xm5n outn x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=10.5 as=10.5 pd=64.2 ps=64.2
* 20 times the bias diode for 400 uA quiescent; drawn as two rows of ten fingers
xm6p outp gnp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=14 as=14 pd=87 ps=87
xm6n outn gnn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=14 as=14 pd=87 ps=87

* CLASS-AB COUPLING
* 1 pF against the 0.2 pF gate passes 80 % of the first-stage swing to the sink
xcbp x1p gnp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbn x1n gnn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 200 kOhm with 1 pF puts the coupling corner near 0.8 MHz; drawn straight as three pieces in
* series in the resistor column, 70.69 um each, whose three heads give the value of one 214 um
xrbp1 gnp rbp1 vss sky130_fd_pr__res_high_po w=0.35 l=70.69
xrbp2 rbp1 rbp2 vss sky130_fd_pr__res_high_po w=0.35 l=70.69
xrbp3 rbp2 ib vss sky130_fd_pr__res_high_po w=0.35 l=70.69
xrbn1 gnn rbn1 vss sky130_fd_pr__res_high_po w=0.35 l=70.69
xrbn2 rbn1 rbn2 vss sky130_fd_pr__res_high_po w=0.35 l=70.69
xrbn3 rbn2 ib vss sky130_fd_pr__res_high_po w=0.35 l=70.69

* COMPENSATION
* Rz-Cz Miller branch to the own output
xczp x1p zp sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczn x1n zn sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* lengths on the 5 nm grid as drawn
xrzp zp outp vss sky130_fd_pr__res_high_po w=5.73 l=4.84
xrzn zn outn vss sky130_fd_pr__res_high_po w=5.73 l=4.84
* Rf-Cf to the opposite output, Cf = Cz and Rf near 10 Rz
xcfp x1p fp sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcfn x1n fn sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrfp fp outn vss sky130_fd_pr__res_high_po w=1.41 l=17.36
xrfn fn outp vss sky130_fd_pr__res_high_po w=1.41 l=17.36

* COMMON-MODE FEEDBACK
* sense divider; 50 kOhm per side barely loads the output; two 25.995 um pieces in series
* give the value of one 52.957 um, so that both ends sit at the bottom of the resistor column
xrsp1 outp rsp vss sky130_fd_pr__res_high_po w=0.35 l=25.995
xrsp2 rsp cms vss sky130_fd_pr__res_high_po w=0.35 l=25.995
xrsn1 outn rsn vss sky130_fd_pr__res_high_po w=0.35 l=25.995
xrsn2 rsn cms vss sky130_fd_pr__res_high_po w=0.35 l=25.995
* 0.25 pF across each sense resistor keeps the sensed common mode flat past the gate load of
* the error pair, which otherwise puts a pole near 60 MHz in the CM loop
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* 0.75 pF to vcm against the two sense caps passes about 0.4 of the output common mode to the
* error pair above a few MHz. A MIM ratio sets the CM loop gain with the pair's gm, so its
* crossover follows the transistor poles above it; 1 kOhm of degeneration put the crossover
* at 100 MHz and left 36 deg at slow transistors with low passives. No resistor goes to vcm:
* eight such paths would outweigh the vcm divider and let vcm follow the op-amps.
xcvp cms vcm sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
* The control net carries the 1.2 pF of the load gates, so its diode runs at 80 uA to keep
* that pole near 120 MHz, above the CM loop's crossover.
* error pair at half the first width; gm/Id near 10 leaves the tail node above 0.15 V;
* 4 fingers of 3 um, two two-finger units each in ABBA order
xm7s cmc cms cmt vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=2.1 as=2.1 pd=13.4 ps=13.4
xm7r cmr vcm cmt vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=2.1 as=2.1 pd=13.4 ps=13.4
* 8 times the bias diode for 2 x 80 uA, matching the load mirror's 3.25 to the main tail
xm8 cmt ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=5.6 as=5.6 pd=34.8 ps=34.8
xm9s cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=4 ad=3.15 as=3.15 pd=19.4 ps=19.4
xm9r cmr cmr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=4 ad=3.15 as=3.15 pd=19.4 ps=19.4

* START-UP
* With the outputs near ground the inputs follow them down, the lvt pair turns off and the
* first stage floats to vdd, a stable dead state at cold corners. Two weak pfet_01v8 in
* series, one on each output, conduct only while both outputs are low, and then pull both
* first-stage outputs down until the outputs rise. They sense the outputs rather than cms,
* which the CM divider holds near vcm. Their |Vth| near 1 V leaves them under a nanoamp once
* the outputs sit at mid-supply, and a full differential swing keeps one of them off.
xmsu sv outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.35 as=0.7 pd=2.35 ps=4.7
xmsv sw outn sv vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.7 as=0.35 pd=4.7 ps=2.35
xmsd su su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.35 as=0.35 pd=2.7 ps=2.7
xmsp x1p su vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.7 as=0.7 pd=4.7 ps=4.7
xmsn x1n su vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.7 as=0.7 pd=4.7 ps=4.7

* POWER-DOWN
* With en low the bias input sits at vss and every current source is off. The pullups then hold
* x1p and x1n at vdd, so the output pfets are off too. xmse opens the start-up chain, which
* would otherwise pass current into xmsd whenever both outputs sit low and turn xmsp and xmsn
* on against the pullups. The pullups are of the smallest size, since they load the
* compensation nodes.
xmep x1p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.147 as=0.147 pd=1.54 ps=1.54
xmen x1n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.147 as=0.147 pd=1.54 ps=1.54
xmse sw en su vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.35 as=0.35 pd=2.7 ps=2.7
.ends faiqua_opamp
