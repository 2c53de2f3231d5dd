* The cells of bench cell
* sense_amp, extracted by Magic
.subckt column A B VDD VSS
C0 A VSS 1f
.ends
