.subckt faiqua_capbank top vg d4 d3 d2 d1 d0 en vhold vdd vss

* One half of an integrator's capacitance. Each integrator side carries two, on the same code,
* and the wide setting opens the second half's C0 and units alike (en and its code lines low).

* FIXED PART
* Every plate has its bottom plate (c1, metal 3) on top, the op-amp output, because
* that plate has the larger parasitic to substrate and the output drives it at low
* impedance. The top plate (c0) faces vg or a switch.
xc0a c0 top sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ C0 in two plates at the kit's largest side
xc0b c0 top sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SWITCHED UNITS
* Units are repeated instances, not m=, so that each draws its own mismatch.
xu4_1 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83 $ Cu near 98 fF with its rim, 2.7 % of C0 as in a whole bank of twice the area
xu4_2 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_3 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_4 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_5 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_6 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_7 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_8 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_9 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_10 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_11 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_12 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_13 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_14 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_15 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu4_16 n4 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83

xu3_1 n3 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu3_2 n3 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu3_3 n3 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu3_4 n3 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu3_5 n3 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu3_6 n3 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu3_7 n3 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu3_8 n3 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83

xu2_1 n2 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu2_2 n2 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu2_3 n2 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu2_4 n2 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83

xu1_1 n1 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xu1_2 n1 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83

xu0_1 n0 top sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83

* SWITCHES
* C0 has a switch of its own at the units' width per pF, so that every code sees one Ron
* times C. That phase lead offsets part of the op-amp's lag in both integrators of a section,
* and it scales with the setting, since the wide setting keeps the time constant and halves C.
* It cannot cancel all of the lag: at slow_cold the switch has little overdrive, its Ron
* triples while the op-amp's bandwidth does not fall.
xmc0 c0 en vg vg sky130_fd_pr__nfet_01v8 w=190 l=0.15 nf=38 ad=26.6 as=28.0 pd=200.64 ps=211.2 $ 38 Cu of C0 at 5 um a unit; on with en
* Each switch sits in the isolated p-well with its body on vg, so it keeps Vgs - Vth
* at VDD/2. One 5 um finger per unit keeps Ron times C equal on every bit.
xm4 n4 d4 vg vg sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.2 as=12.6 pd=84.48 ps=95.04 $ 82 Ohm at slow_cold; Ron C near 0.08 ns at tt, a lead that a narrower switch would overdo at slow_cold
xm3 n3 d3 vg vg sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.6 as=7.0 pd=42.24 ps=52.8 $ half of bit 4
xm2 n2 d2 vg vg sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.8 as=4.2 pd=21.12 ps=31.68 $ quarter of bit 4
xm1 n1 d1 vg vg sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.8 pd=10.56 ps=21.12 $ eighth of bit 4
xm0 n0 d0 vg vg sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.7 as=1.4 pd=5.56 ps=11.12 $ two half fingers, so its drain per unit matches the others

* OFF-UNIT HOLD
* An off unit's node follows the output through its own plates and must stay clear of both
* junctions, so a long pfet leaks it to vhold (0.72 vdd). The swing of about 0.48 V per side
* then stays inside the p-well and n-well rails. The leak is 1.7 to 3.1 MOhm at 1.3 V over the
* corners, a load on the op-amp of about 0.5 uS per group instead of a resistor near its
* crossover. C0 is held the same way while en is low.
xhc0 c0 en vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 kHz with C0
xh4 n4 d4 vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2.2 MOhm at tt, corner 46 kHz with 16 Cu
xh3 n3 d3 vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 92 kHz with 8 Cu
xh2 n2 d2 vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the kit's longest pfet, 184 kHz with 4 Cu
xh1 n1 d1 vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh0 n0 d0 vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WELLS
* The p-well junction to the deep n-well and the deep n-well's junction to the substrate
* come from the extraction as capacitance, because Magic draws no diode for them. The kit's
* pw2dn diode is left out too: its series resistance of a few pOhm fails ngspice's operating
* point of the replica.
.ends
