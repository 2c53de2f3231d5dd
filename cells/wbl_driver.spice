* wbl_driver (stub, replaced by the first cut)
.subckt wbl_driver D WBL VDD VSS
Rstub VDD VSS 1e12
.ends
