* gc2t (stub, replaced by the first cut)
.subckt gc2t WWL RWL WBL RBL VDD VSS
Rstub VDD VSS 1e12
.ends
