.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The tuning logic behind its bridges, with analog outputs ad4..ad0, alocked and areplica_en
.subckt faiqua_logic clk rst_n start pd cmp cmp_fall ci4 ci3 ci2 ci1 ci0 ad4 ad3 ad2 ad1 ad0 alocked areplica_en

* INPUT BRIDGES
* clk is bridged with a shorter delay than cmp and cmp_fall, so a comparator
* edge that lands on the same time point as a clock edge still reaches the
* logic after that edge, as it does in silicon.
aclk [clk] [dclk] bridge_clk
ain [rst_n start pd cmp cmp_fall ci4 ci3 ci2 ci1 ci0] [drst_n dstart dpd dcmp dcmp_fall dci4 dci3 dci2 dci1 dci0] bridge_in
.model bridge_clk adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n

* TUNING LOGIC
* din = {pd, code_init[4:0], cmp_fall, cmp, start, rst_n, clk}, dout = {replica_en, locked, code[4:0]}
atune [dpd dci4 dci3 dci2 dci1 dci0 dcmp_fall dcmp dstart drst_n dclk] [dreplica_en dlocked dd4 dd3 dd2 dd1 dd0] tune
.model tune d_cosim simulation="$ROOT/build/cosim/faiqua_tune_cosim.so" delay=0.1n

* OUTPUT BRIDGES
aout [dd4 dd3 dd2 dd1 dd0 dlocked dreplica_en] [ad4 ad3 ad2 ad1 ad0 alocked areplica_en] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
.ends faiqua_logic

.subckt faiqua_digital clk rst_n start pd cmp cmp_fall ci4 ci3 ci2 ci1 ci0 d4 d3 d2 d1 d0 locked replica_en vdd vss

* LOGIC
xlogic clk rst_n start pd cmp cmp_fall ci4 ci3 ci2 ci1 ci0 ad4 ad3 ad2 ad1 ad0 alocked areplica_en faiqua_logic

* OUTPUT BUFFERS
* Each code line drives one switch gate in each of the filter's 20 banks and the
* replica's 4, which is 24 gates of 160 um on bit 4. buf_4 rises 10 to 90 % in
* 15 ns into bit 4 and its wire at tt and 21 ns at slow_cold, which is short
* against a replica period.
xb4 ad4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_4
xb3 ad3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_4
xb2 ad2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_4
xb1 ad1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_4
xb0 ad0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_4

* locked leaves the IP, replica_en reaches only the bias and comparator enables
xblocked alocked vss vss vdd vdd locked sky130_fd_sc_hd__buf_4
xbenable areplica_en vss vss vdd vdd replica_en sky130_fd_sc_hd__buf_2

.ends faiqua_digital
