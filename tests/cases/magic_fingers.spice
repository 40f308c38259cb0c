* Hand-written in the form of Magic's ext2spice output: a pair of fingers drawn in opposite
* directions, a third finger of another gate, a shorted dummy, a dummy tied to one diffusion net,
* a shorted MIM, a MIM, a resistor and a wiring capacitance.
.subckt cell a b g h vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=10 as=7 ps=12 w=2 l=0.5
X2 a h b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=2 l=0.5
X4 b b b vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=20 ps=40 w=2 l=0.5
X5 a a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 a net_1 vss sky130_fd_pr__res_high_po_0p35 l=10
+ 
Cw0 a b 1.5e-15
.ends cell
