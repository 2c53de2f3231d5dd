* decoder4 (stub, replaced by the first cut)
.subckt decoder4 EN A0 A1 A2 A3 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15 VDD VSS
Rstub VDD VSS 1e12
.ends
