* rwl_driver (stub, replaced by the first cut)
.subckt rwl_driver SEL RWL VRL VDD VSS
Rstub VDD VSS 1e12
.ends
