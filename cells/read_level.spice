* read_level (stub, replaced by the first cut)
.subckt read_level VRL VDD VSS
Rstub VDD VSS 1e12
.ends
