* The cells of bench blk_wwl_driver
* column, extracted by Magic
.subckt column A B VDD VSS
C0 A VSS 1f
.ends
* wwl_driver
.subckt wwl_driver SEL WWL VDD VSS
.ends
