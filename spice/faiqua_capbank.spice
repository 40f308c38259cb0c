.subckt faiqua_capbank top vg d4 d3 d2 d1 d0 vdd vss

* FIXED PART
* Every plate has its bottom plate (c1, metal 3) on top, the op-amp output, because
* that plate has the larger parasitic to substrate and the output drives it at low
* impedance. The top plate (c0) faces vg or a switch.
xc0a vg top sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25 $ C0 in four large plates, edge spread 0.6 %; C(0) 7.41 pF at tt with the off units held
xc0b vg top sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25
xc0c vg top sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25
xc0d vg top sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25

* SWITCHED UNITS
* Units are repeated instances, not m=, so that each draws its own mismatch.
xu4_1 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67 $ Cu near 0.186 pF, 2.6 % of C0
xu4_2 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_3 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_4 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_5 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_6 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_7 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_8 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_9 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_10 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_11 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_12 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_13 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_14 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_15 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu4_16 n4 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67

xu3_1 n3 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu3_2 n3 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu3_3 n3 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu3_4 n3 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu3_5 n3 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu3_6 n3 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu3_7 n3 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu3_8 n3 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67

xu2_1 n2 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu2_2 n2 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu2_3 n2 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu2_4 n2 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67

xu1_1 n1 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67
xu1_2 n1 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67

xu0_1 n0 top sky130_fd_pr__cap_mim_m3_1 w=9.67 l=9.67

* SWITCHES
* Each switch sits in the isolated p-well with its body on vg, so it keeps Vgs - Vth
* at VDD/2. Fingers of 10 um and one finger per unit keep Ron times C equal on every bit.
xm4 n4 d4 vg vg sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=22.4 as=25.4 pd=164.5 ps=185.1 $ Ron 41 ohm at slow_cold, Ron C w 0.0046 rad at 5.3 MHz
xm3 n3 d3 vg vg sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.2 as=14.2 pd=82.24 ps=102.8 $ half of bit 4
xm2 n2 d2 vg vg sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72 $ quarter of bit 4
xm1 n1 d1 vg vg sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.8 as=5.8 pd=20.56 ps=41.16 $ eighth of bit 4
xm0 n0 d0 vg vg sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16 $ two half fingers, so its drain per unit matches the others

* OFF-UNIT HOLD
* An off unit's node would follow the output and forward-bias its n+ to p-well junction at
* 85 C, so a weak pfet holds it at vdd. Each group's Ron times C puts the corner near 10 MHz,
* so the node stays near AC ground at the tones but the op-amp sees a resistor, not the
* group's capacitance, near its crossover.
xh4_1 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 40 kOhm a finger at tt, 5 kOhm against 16 Cu, a 12 MHz corner
xh4_2 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh4_3 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh4_4 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh4_5 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh4_6 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh4_7 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh4_8 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

xh3_1 n3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh3_2 n3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh3_3 n3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh3_4 n3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

xh2_1 n2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh2_2 n2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

xh1 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

xh0 n0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 70 kOhm at tt, since a 0.42 um finger conducts less than half of a 0.84 um one

* WELLS
* The p-well junction to the deep n-well and the deep n-well's junction to the substrate
* come from the extraction as capacitance, because Magic draws no diode for them. The kit's
* pw2dn diode is left out too: its series resistance of a few pOhm fails ngspice's operating
* point of the replica.
.ends
