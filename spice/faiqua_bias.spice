* Bias block: op-amp currents from the 10 uA reference, replica gating, the vcm and vhold dividers
.subckt faiqua_bias ibias en pd vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss

* REFERENCE
* Every nfet of the mirror sits under an lvt cascode whose gate is vcm, the diode included, so
* that all drains sit at the same 0.2 to 0.35 V whatever the pfet side does.
* Every mirror finger is 4 um, two for each 10 uA and one for the 5 uA of xmnc: the fingers sit
* apart in common centroid, and narrower ones moved the outputs through the cascode bias.
xmkd ibias vcm kd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnd kd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmkr pg vcm kr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnr kr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* pfet unit of 10 uA; lvt because pfet_01v8 needs 1.4 V at slow_cold
xmpr pm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.4 as=2.8 pd=9.4 ps=18.8
xmcr pg pc pm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* CASCODE BIAS
* 5 uA into a narrow diode holds every pfet unit about 0.3 V from vdd, the same in the
* reference as at the outputs, so the output voltage does not enter the ratio
xmkc pc vcm kc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc kc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc pc pc pcs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds pc while the replica cascodes switch
xcpc vdd pc sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* FILTER OUTPUTS
* two units each for 20 uA
xmp1 m1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.8 as=4.2 pd=18.8 ps=28.2
xmc1 ib1 pc m1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.4 as=4.64 pd=17.2 ps=33.2
xmp2 m2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.8 as=4.2 pd=18.8 ps=28.2
xmc2 ib2 pc m2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.4 as=4.64 pd=17.2 ps=33.2
xmp3 m3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.8 as=4.2 pd=18.8 ps=28.2
xmc3 ib3 pc m3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.4 as=4.64 pd=17.2 ps=33.2
xmp4 m4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.8 as=4.2 pd=18.8 ps=28.2
xmc4 ib4 pc m4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.4 as=4.64 pd=17.2 ps=33.2
xmp5 m5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.8 as=4.2 pd=18.8 ps=28.2
xmc5 ib5 pc m5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.4 as=4.64 pd=17.2 ps=33.2
xmp6 m6 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.8 as=4.2 pd=18.8 ps=28.2
xmc6 ib6 pc m6 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.4 as=4.64 pd=17.2 ps=33.2

* REPLICA REFERENCE
* The replica has its own pfet reference, so that switching it moves pg only by charge coupling.
* Its nfet sink runs all the time and is steered to vdd while ene is low, so the ibias node
* sees no step.
xmkq pq vcm kq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnq kq ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmsq pgq ene pq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd vdd enb pq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpq qm pgq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.4 as=2.8 pd=9.4 ps=18.8
xmcq pgq pc qm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmuq pgq ene vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA OUTPUTS
xmp7 m7 pgq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.8 as=4.2 pd=18.8 ps=28.2
xmc7 ib7 pc m7 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.4 as=4.64 pd=17.2 ps=33.2
xmp8 m8 pgq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.8 as=4.2 pd=18.8 ps=28.2
xmc8 ib8 pc m8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.4 as=4.64 pd=17.2 ps=33.2
* the replica op-amps' bias diodes are held at vss while ene is low
xmz7 ib7 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz8 ib8 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENABLE GATING
* enb is en nand pdb, so the replica runs only while en is high and pd low
xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmig enb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne enb en ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmng ng pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoe ene enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon ene enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* The reference current comes from its own source, so it is shunted to vss rather than stopped.
xmsb ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsg pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pc is held at vss, not vdd, with the cascodes on and their diode's supply open. On wake-up
* the diode then charges the 2 pF of pc at once instead of 5 uA pulling it down over 300 ns
* while the cascodes hold the outputs off and pg falls, which made the outputs overshoot.
xmsc pc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp pcs pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=2.9 pd=10.9 ps=21.8
* the op-amps' bias diodes held at vss
xmz1 ib1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz2 ib2 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz3 ib3 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz4 ib4 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz5 ib5 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz6 ib6 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Head switch of both dividers: its 13 Ohm against their 29 kOhm in parallel lowers vcm and vhold
* by 0.05 %. pfet_01v8 at l=0.18 leaks tens of pA where lvt or l=0.15 leak nanoamps.
xmsv rvt pd vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=30 ad=43.5 as=45 pd=307 ps=317

* HOLD REFERENCE
* Four strips, two lengths, each used once above and once below the middle, put vhold at
* 0.72 vdd for the banks' off units. 96 kOhm, 19 uA at tt.
xrva rvt vhold vss sky130_fd_pr__res_high_po w=1.41 l=115.41 $ 26.9 kOhm, 0.28 of the string
xrvb vhold rvh vss sky130_fd_pr__res_high_po w=1.41 l=90.42 $ 21.1 kOhm, 0.22 of the string
xrvc rvh rvm vss sky130_fd_pr__res_high_po w=1.41 l=90.42
xrvd rvm vss vss sky130_fd_pr__res_high_po w=1.41 l=115.41
xch1 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ the off units' return, 1.8 pF

* COMMON-MODE REFERENCE
* vcm has its own pair of equal strips. On wake-up the banks' off units, discharged while pd
* was high, recharge from vhold through their 2 MOhm holds for microseconds; on a shared string
* that load held vcm 6 % low 2 us after pd fell.
xrve rvt vcm vss sky130_fd_pr__res_high_po w=1.41 l=90.42 $ 21.1 kOhm, 43 uA at tt
xrvf vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=90.42
xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends faiqua_bias
