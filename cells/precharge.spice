* precharge (stub, replaced by the first cut)
.subckt precharge PRE RBL VDD VSS
Rstub VDD VSS 1e12
.ends
