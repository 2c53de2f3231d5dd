* wwl_driver (stub, replaced by the first cut)
.subckt wwl_driver SEL WWL VDD VSS
Rstub VDD VSS 1e12
.ends
