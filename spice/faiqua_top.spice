* Faiqua top level: filter, tuning replica, comparator, bias, clock buffer and tuning logic
.subckt faiqua_top inp inn outp outn refclk ibias start rst_n wide pd ci4 ci3 ci2 ci1 ci0
+ code4 code3 code2 code1 code0 locked vdd vss

* CLOCK BUFFER
xclk0 refclk vss vss vdd vdd clka sky130_fd_sc_hd__clkbuf_2
xclk1 clka vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* clkb is taken beside clk from clka, so the load and delay of clk stay as they were
xclk2 clka vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_2

* BIAS
xbias ibias replica_en pd vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss faiqua_bias

* FILTER
* pdb enables the filter's op-amps and supplies the replica's start pull
xpdinv pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_2
xfilter inp inn outp outn code4 code3 code2 code1 code0 wide pdb vcm vhold ib1 ib2 ib3 ib4 ib5
+ ib6 vdd vss faiqua_filter

* TUNING
xreplica rp rn code4 code3 code2 code1 code0 vcm vhold ib7 ib8 replica_en pdb vdd vss faiqua_replica
xcmp rp rn clk replica_en cmp vdd vss faiqua_comparator
* A second comparator decides on the falling edge, which halves the count's step. Each one
* keeps the whole reset and decision phases of a clock cycle that its benches hold it to, where
* one comparator clocked on both edges would get a quarter cycle for each. A few mV of offset
* between the two move a sampled crossing by well under 1 ns at the replica's slew, against
* 25 ns a count.
xcmpf rp rn clkb replica_en cmp_fall vdd vss faiqua_comparator
xlogic clk rst_n start pd cmp cmp_fall ci4 ci3 ci2 ci1 ci0 code4 code3 code2 code1 code0 locked
+ replica_en vdd vss faiqua_digital

* ESTIMATED WIRE LOAD
* code lines run past all twelve integrators and the replica's four
cwc4 code4 vss 150f
cwc3 code3 vss 150f
cwc2 code2 vss 150f
cwc1 code1 vss 150f
cwc0 code0 vss 150f
cwclk clk vss 40f
cwclkb clkb vss 20f
cwvcm vcm vss 200f
.ends faiqua_top
