* Model of the filter: three Verilog-A sections, lowest Q first, as in faiqua_filter. The
* .model cards faiqua_section_1 to _3, faiqua_replica_model and faiqua_comparator_model carry
* the parameters that faiqua.model takes from block simulations at the corner.
.subckt faiqua_filter_model inp inn outp outn d4 d3 d2 d1 d0 vcm
n1 inp inn s1p s1n vcm d4 d3 d2 d1 d0 faiqua_section_1
n2 s1p s1n s2p s2n vcm d4 d3 d2 d1 d0 faiqua_section_2
n3 s2p s2n outp outn vcm d4 d3 d2 d1 d0 faiqua_section_3
.ends faiqua_filter_model
