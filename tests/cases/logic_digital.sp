* faiqua_digital stepping down from code 2 against slow comparator trains
.param vdd=1.8
.temp 27
.include $ROOT/spice/faiqua_digital.spice

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk 0 pulse 0 {vdd} 0 1n 1n 24n 50n

* CONTROLS
vrst rst_n 0 pwl 0 0 300n 0 301n {vdd}
vstart start 0 pwl 0 0 1u 0 1.001u {vdd}
vci4 ci4 0 0
vci3 ci3 0 0
vci2 ci2 0 0
vci1 ci1 0 {vdd}
vci0 ci0 0 0

* COMPARATOR TRAINS
* A 200 ns period reads 256 counts against the target of 250, so the code must
* step down. Edges follow their own clock edge by 2 ns, as the latch outputs do.
vcmp cmp 0 pulse 0 {vdd} 2n 1n 1n 99n 200n
vcmpf cmp_fall 0 pulse 0 {vdd} 27n 1n 1n 99n 200n

xdig clk rst_n start 0 cmp cmp_fall ci4 ci3 ci2 ci1 ci0 d4 d3 d2 d1 d0 locked replica_en vdd 0 faiqua_digital

* BANK SWITCH LOAD
* Each code line reaches 11 banks of up to 5 switch gates of 45 um.
xl4 0 d4 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13 as=13 pd=91 ps=91 m=55
xl3 0 d3 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13 as=13 pd=91 ps=91 m=55
xl2 0 d2 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13 as=13 pd=91 ps=91 m=55
xl1 0 d1 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13 as=13 pd=91 ps=91 m=55
xl0 0 d0 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13 as=13 pd=91 ps=91 m=55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 30u
wrdata logic_digital.txt v(d4) v(d3) v(d2) v(d1) v(d0) v(locked) v(replica_en)
.endc
.end
