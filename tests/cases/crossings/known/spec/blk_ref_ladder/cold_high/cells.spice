* The cells of bench blk_ref_ladder
* ref_ladder
.subckt ref_ladder T0 VDD VSS
.ends
