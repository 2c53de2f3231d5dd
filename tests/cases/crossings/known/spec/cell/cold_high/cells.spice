* The cells of bench cell
* gc2t
.subckt gc2t WWL RWL WBL RBL VDD VSS
.ends
