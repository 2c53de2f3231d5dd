* The cells of bench blk_wwl_driver
* wwl_driver
.subckt wwl_driver SEL WWL VDD VSS
.ends
