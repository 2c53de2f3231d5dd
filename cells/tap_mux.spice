* tap_mux (stub, replaced by the first cut)
.subckt tap_mux S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREF VDD VSS
Rstub VDD VSS 1e12
.ends
