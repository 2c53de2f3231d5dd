* ref_sample (stub, replaced by the first cut)
.subckt ref_sample PRE VREF CREF VDD VSS
Rstub VDD VSS 1e12
.ends
