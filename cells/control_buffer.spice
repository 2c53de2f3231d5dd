* Control line buffer
.subckt control_buffer IN OUT VDD VSS

* input stage
* Small, so the pin sees a few fF whatever the array's size.
XN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line driver
* Sixteen columns of gates and the line across them, 100 to 150 fF: four times the input stage
* keeps the far-end edges near 0.3 ns at the cold corners, under their 0.5 ns, and no wider, since
* its gates and drains switch every read.
XN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
