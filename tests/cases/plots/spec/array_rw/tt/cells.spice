* The cells of bench array_rw
* column, extracted by Magic
.subckt column A B
.ends
