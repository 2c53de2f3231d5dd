* ref_ladder (stub, replaced by the first cut)
.subckt ref_ladder T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS
Rstub VDD VSS 1e12
.ends
