* The cells of bench margin
* column, extracted by Magic
.subckt column A B
.ends
