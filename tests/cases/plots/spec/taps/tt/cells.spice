* The cells of bench taps
* decoder4
.subckt decoder4 A B
.ends
