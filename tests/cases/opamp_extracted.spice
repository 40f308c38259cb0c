* Generated, not hand-written: build/extracted/faiqua_opamp.spice as 'make layout' then
* 'signoff extract signoff/faiqua_opamp.toml faiqua_opamp' wrote it from layout/faiqua_layout.py;
* copied unchanged below these lines. Regenerate it the same way after the op-amp's layout changes.
* faiqua_opamp, extracted by Magic
.subckt faiqua_opamp inp inn outp outn vcm ib vdd vss
X0 x1p su vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.7 as=0.7 ps=4.7 w=2 l=1
X1 net_56_8_n6_99 ib vss sky130_fd_pr__res_high_po_0p35 l=70.69
X2 vdd cmc x1p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X3 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X4 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X5 cmc cms cmt vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=0.525 ps=3.35 w=3 l=0.5
X6 cmt ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X7 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=52.4125 ps=324.70001 w=4.25 l=0.5
X8 outp x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X9 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X10 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X11 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X12 vdd x1n outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X13 x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X14 cmt vcm cmr vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=0.525 ps=3.35 w=3 l=0.5
X15 vdd cmc x1p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X16 x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X17 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X18 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X19 vdd cmc x1p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X20 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X21 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X22 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X23 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X24 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X25 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=8.7 as=73.15 ps=455.79999 w=4 l=0.5
X26 outn x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X27 vdd cmc x1n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X28 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X29 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X30 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X31 outn x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X32 ib ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X33 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X34 net_56_8_n6_99 net_55_97_n79_68 vss sky130_fd_pr__res_high_po_0p35 l=70.69
X35 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X36 vdd x1n outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X37 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X38 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X39 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X40 vdd cmc x1p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X41 net_58_46_n51_685 cms vss sky130_fd_pr__res_high_po_0p35 l=25.995
X42 zp outp vss sky130_fd_pr__res_high_po_5p73 l=4.84
X43 x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X44 cmt ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X45 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X46 vdd x1p outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X47 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0 ps=0 w=4 l=0.5
X48 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=68.81875 ps=421.95001 w=4.875 l=1
X49 vdd x1p outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X50 ib ib ib vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=2.8 ps=17.4 w=4 l=0.5
X51 outn x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X52 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X53 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X54 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X55 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X56 outp x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X57 cmr vcm cmt vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=0.525 ps=3.35 w=3 l=0.5
X58 su su vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.7 as=0.35 ps=2.7 w=1 l=1
X59 cmc cms cmt vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=0.525 ps=3.35 w=3 l=0.5
X60 cmt ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X61 vdd cmc x1n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X62 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X63 vdd cmc cmc vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0.7875 ps=4.85 w=4.5 l=1
X64 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X65 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X66 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X67 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X68 fp outn vss sky130_fd_pr__res_high_po_1p41 l=17.36
X69 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X70 outn x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X71 outp cms sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X72 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X73 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X74 net_58_46_n51_685 outn vss sky130_fd_pr__res_high_po_0p35 l=25.995
X75 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0 ps=0 w=4 l=0.5
X76 x1p zp sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X77 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X78 outp x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X79 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X80 vdd x1n outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X81 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X82 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X83 net_n57_98_n6_99 net_n57_15_n79_68 vss sky130_fd_pr__res_high_po_0p35 l=70.69
X84 x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X85 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X86 vdd cmr cmr vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0.7875 ps=4.85 w=4.5 l=1
X87 x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X88 cmt cmt cmt vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=12.95 ps=81.7 w=3 l=0.5
X89 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X90 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0.7875 ps=4.85 w=4.5 l=1
X91 vdd x1n outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X92 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=8.7 as=0 ps=0 w=4 l=0.5
X93 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X94 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X95 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.4875 pd=9.2 as=0 ps=0 w=4.25 l=0.5
X96 vss ib cmt vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X97 vdd x1p outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X98 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X99 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X100 outp x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X101 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X102 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X103 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X104 outp x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X105 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X106 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.70625 pd=10.45 as=0 ps=0 w=4.875 l=1
X107 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X108 cmt cms cmc vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=0.525 ps=3.35 w=3 l=0.5
X109 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X110 gnp net_n57_15_n79_68 vss sky130_fd_pr__res_high_po_0p35 l=70.69
X111 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X112 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X113 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X114 vdd x1p outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X115 x1p fp sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X116 outn x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X117 vdd cmc x1p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X118 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X119 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X120 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X121 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X122 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0 ps=0 w=4.5 l=1
X123 outn cms sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X124 vdd x1n outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X125 x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X126 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X127 cmt cmt cmt vss sky130_fd_pr__nfet_01v8_lvt ad=1.05 pd=6.7 as=0 ps=0 w=3 l=0.5
X128 vss ib cmt vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X129 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X130 vdd x1n outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X131 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X132 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.75 pd=10.7 as=0 ps=0 w=5 l=0.35
X133 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X134 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X135 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X136 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X137 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0 ps=0 w=4 l=0.5
X138 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X139 vdd outp sv vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=4.7 as=0.35 ps=2.35 w=2 l=2
X140 vdd cmc x1n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X141 x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X142 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X143 cmr cmr vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0.7875 ps=4.85 w=4.5 l=1
X144 outn x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X145 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X146 vdd cmc x1n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X147 vss ib cmt vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X148 cms vcm sky130_fd_pr__cap_mim_m3_1 l=19.4 w=19.4
X149 x1n gnn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X150 outp x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X151 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X152 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X153 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X154 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X155 net_n57_98_n6_99 ib vss sky130_fd_pr__res_high_po_0p35 l=70.69
X156 sv outn su vdd sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.35 as=0.7 ps=4.7 w=2 l=2
X157 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X158 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X159 vdd cmr cmr vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0.7875 ps=4.85 w=4.5 l=1
X160 vdd x1p outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X161 cmt vcm cmr vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=0.525 ps=3.35 w=3 l=0.5
X162 vss su x1n vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.7 as=0.7 ps=4.7 w=2 l=1
X163 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0 ps=0 w=4 l=0.5
X164 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X165 net_n59_64_n51_685 cms vss sky130_fd_pr__res_high_po_0p35 l=25.995
X166 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X167 x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X168 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X169 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X170 x1n zn sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X171 x1p gnp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X172 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X173 zn outn vss sky130_fd_pr__res_high_po_5p73 l=4.84
X174 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X175 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X176 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X177 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X178 x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X179 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X180 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X181 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X182 cmr cmr vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0.7875 ps=4.85 w=4.5 l=1
X183 vdd cmc x1n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X184 cmt cms cmc vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=0.525 ps=3.35 w=3 l=0.5
X185 vss ib cmt vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X186 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.575 pd=9.7 as=0 ps=0 w=4.5 l=1
X187 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0.7875 ps=4.85 w=4.5 l=1
X188 x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X189 fn outp vss sky130_fd_pr__res_high_po_1p41 l=17.36
X190 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=8.7 as=0 ps=0 w=4 l=0.5
X191 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0 ps=0 w=5 l=0.35
X192 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X193 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X194 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X195 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.75 pd=10.7 as=0 ps=0 w=5 l=0.35
X196 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X197 net_n59_64_n51_685 outp vss sky130_fd_pr__res_high_po_0p35 l=25.995
X198 x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X199 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X200 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X201 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X202 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X203 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X204 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X205 cmr vcm cmt vss sky130_fd_pr__nfet_01v8_lvt ad=0.525 pd=3.35 as=0.525 ps=3.35 w=3 l=0.5
X206 tail inn x1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X207 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X208 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X209 outp gnp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X210 vdd cmc x1p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X211 vss gnn outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X212 x1n fn sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X213 vdd cmc cmc vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7875 pd=4.85 as=0.7875 ps=4.85 w=4.5 l=1
X214 x1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X215 cmt ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X216 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0 ps=0 w=5 l=0.35
X217 gnn net_55_97_n79_68 vss sky130_fd_pr__res_high_po_0p35 l=70.69
X218 vdd cmc x1n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X219 x1n inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X220 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=8.7 as=0 ps=0 w=4 l=0.5
X221 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X222 vss gnp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X223 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=8.7 as=0 ps=0 w=4 l=0.5
X224 vdd x1p outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=5.35 as=0.875 ps=5.35 w=5 l=0.35
X225 x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.85312 pd=5.225 as=0.85312 ps=5.225 w=4.875 l=1
X226 tail inp x1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.74375 pd=4.6 as=0.74375 ps=4.6 w=4.25 l=0.5
X227 outn gnn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
X228 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.35 as=0.7 ps=4.35 w=4 l=0.5
Cw0 cmc cmr 2.89351e-15
Cw1 cmc cms 6.5899e-16
Cw2 cmc cmt 2.81234e-15
Cw3 cmc gnn 2.91e-18
Cw4 cmc gnp 3.02e-18
Cw5 cmc ib 8.829e-17
Cw6 cmc inn 3.3324e-16
Cw7 cmc inp 8.188e-17
Cw8 cmc outn 1.665e-17
Cw9 cmc outp 3.505e-17
Cw10 cmc su 1.8646e-16
Cw11 cmc tail 6.7685e-16
Cw12 cmc vcm 1.9977e-16
Cw13 cmc vdd 2.18091e-14
Cw14 cmc vss 4.19393e-15
Cw15 cmc x1n 5.7243e-15
Cw16 cmc x1p 6.49555e-15
Cw17 cmr cms 1.9864e-16
Cw18 cmr cmt 2.17138e-15
Cw19 cmr gnn 1.46e-18
Cw20 cmr gnp 1.21e-18
Cw21 cmr ib 9.316e-17
Cw22 cmr inn 8.356e-17
Cw23 cmr inp 7.391e-17
Cw24 cmr outn 2.519e-17
Cw25 cmr outp 1.3052e-16
Cw26 cmr tail 6.7223e-16
Cw27 cmr vcm 5.3781e-16
Cw28 cmr vdd 5.49057e-15
Cw29 cmr vss 8.0336e-16
Cw30 cmr x1n 7.039e-16
Cw31 cmr x1p 6.5034e-16
Cw32 cms cmt 1.3331e-15
Cw33 cms gnn 3.0601e-16
Cw34 cms gnp 3.0911e-16
Cw35 cms ib 3.60271e-15
Cw36 cms net_55_97_n79_68 3.352e-17
Cw37 cms net_n57_15_n79_68 3.352e-17
Cw38 cms outn 2.25983e-14
Cw39 cms outp 2.22486e-14
Cw40 cms su 3.1083e-16
Cw41 cms tail 3.03e-18
Cw42 cms vcm 3.66594e-14
Cw43 cms vss 1.752e-14
Cw44 cms x1n 1.0935e-16
Cw45 cms x1p 1.0935e-16
Cw46 cms zn 9.46e-17
Cw47 cms zp 9.46e-17
Cw48 cmt gnn 4.919e-17
Cw49 cmt gnp 4.8e-17
Cw50 cmt ib 3.1512e-15
Cw51 cmt inn 1.04e-18
Cw52 cmt inp 1.469e-17
Cw53 cmt outn 1.2888e-16
Cw54 cmt outp 1.2746e-16
Cw55 cmt su 5.939e-17
Cw56 cmt tail 4.46831e-15
Cw57 cmt vcm 5.5349e-16
Cw58 cmt vss 8.46942e-15
Cw59 cmt x1n 3.69e-18
Cw60 cmt x1p 7.681e-17
Cw61 fn gnn 1.64019e-15
Cw62 fn ib 2.01e-18
Cw63 fn outn 1.02214e-15
Cw64 fn su 2.49e-18
Cw65 fn vss 1.14519e-14
Cw66 fn x1n 5.07075e-14
Cw67 fn zn 1.34457e-15
Cw68 fp gnp 1.64019e-15
Cw69 fp outp 1.02214e-15
Cw70 fp su 2.49e-18
Cw71 fp vss 1.14527e-14
Cw72 fp x1p 5.07075e-14
Cw73 fp zp 1.34457e-15
Cw74 gnn ib 1.46637e-15
Cw75 gnn net_56_8_n6_99 3.1777e-16
Cw76 gnn outn 6.23296e-15
Cw77 gnn su 2.1608e-16
Cw78 gnn tail 1.654e-17
Cw79 gnn vdd 5.351e-17
Cw80 gnn vss 2.04534e-14
Cw81 gnn x1n 4.31206e-14
Cw82 gnn x1p 1.414e-17
Cw83 gnp ib 8.4716e-16
Cw84 gnp inp 1.51e-18
Cw85 gnp net_n57_98_n6_99 3.1777e-16
Cw86 gnp outp 6.23526e-15
Cw87 gnp su 5.7161e-16
Cw88 gnp tail 1.634e-17
Cw89 gnp vdd 5.351e-17
Cw90 gnp vss 2.05232e-14
Cw91 gnp x1p 4.31697e-14
Cw92 ib inp 2.3083e-16
Cw93 ib net_55_97_n79_68 2.9998e-16
Cw94 ib net_n57_15_n79_68 2.9998e-16
Cw95 ib outn 7.66006e-15
Cw96 ib outp 7.2164e-16
Cw97 ib su 1.8658e-16
Cw98 ib tail 4.82858e-15
Cw99 ib vcm 1.633e-17
Cw100 ib vss 2.50862e-14
Cw101 ib x1n 3.7128e-16
Cw102 ib x1p 1.1589e-16
Cw103 ib zn 1.938e-17
Cw104 ib zp 1.938e-17
Cw105 inn inp 2.69501e-15
Cw106 inn su 4.161e-17
Cw107 inn tail 4.04966e-15
Cw108 inn vdd 3.543e-17
Cw109 inn vss 8.30116e-15
Cw110 inn x1n 4.3457e-15
Cw111 inn x1p 7.3247e-16
Cw112 inp su 9.064e-17
Cw113 inp tail 4.44335e-15
Cw114 inp vdd 7.61e-18
Cw115 inp vss 9.33088e-15
Cw116 inp x1n 7.6523e-16
Cw117 inp x1p 4.42834e-15
Cw118 net_55_97_n79_68 outn 4.82e-18
Cw119 net_55_97_n79_68 outp 5.5416e-16
Cw120 net_55_97_n79_68 vss 3.9542e-16
Cw121 net_56_8_n6_99 vss 6.0412e-16
Cw122 net_58_46_n51_685 vss 8.1281e-16
Cw123 net_n57_15_n79_68 outn 3.016e-16
Cw124 net_n57_15_n79_68 outp 2.5762e-16
Cw125 net_n57_15_n79_68 vss 3.9542e-16
Cw126 net_n57_98_n6_99 vss 6.0412e-16
Cw127 net_n59_64_n51_685 vss 8.1281e-16
Cw128 outn outp 2.83433e-15
Cw129 outn su 1.41443e-15
Cw130 outn sv 1.4609e-16
Cw131 outn tail 6.97e-18
Cw132 outn vcm 8.008e-17
Cw133 outn vdd 1.12569e-14
Cw134 outn vss 2.08324e-14
Cw135 outn x1n 5.96543e-15
Cw136 outn x1p 6.963e-17
Cw137 outn zn 1.1697e-15
Cw138 outn zp 4.126e-17
Cw139 outp su 2.84523e-15
Cw140 outp sv 1.4609e-16
Cw141 outp tail 6.95e-18
Cw142 outp vcm 6.8465e-16
Cw143 outp vdd 1.18739e-14
Cw144 outp vss 2.18961e-14
Cw145 outp x1n 2.0433e-16
Cw146 outp x1p 6.00642e-15
Cw147 outp zn 8.3273e-16
Cw148 outp zp 1.96058e-15
Cw149 su sv 6.331e-17
Cw150 su tail 3.7375e-16
Cw151 su vcm 1.3107e-16
Cw152 su vdd 1.49066e-15
Cw153 su vss 7.10602e-15
Cw154 su x1n 2.7031e-16
Cw155 su x1p 2.03293e-15
Cw156 sv vdd 1.4174e-16
Cw157 tail vdd 1.613e-17
Cw158 tail vss 1.47853e-14
Cw159 tail x1n 1.47139e-14
Cw160 tail x1p 1.58574e-14
Cw161 vcm vss 8.60274e-15
Cw162 vdd vss 7.83073e-14
Cw163 vdd x1n 1.50153e-14
Cw164 vdd x1p 1.41289e-14
Cw165 vss x1n 9.6488e-15
Cw166 vss x1p 9.71957e-15
Cw167 vss zn 1.1566e-14
Cw168 vss zp 1.15671e-14
Cw169 x1n x1p 8.65394e-15
Cw170 x1n zn 5.06212e-14
Cw171 x1p zp 5.06212e-14
.ends faiqua_opamp
