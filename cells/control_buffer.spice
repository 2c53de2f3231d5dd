* Control line buffer
.subckt control_buffer IN OUT VDD VSS

* input stage
* Small, so the pin sees a few fF whatever the array's size.
XN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* line driver
* Four times the input stage: sixteen columns of gates and the line across them, about 150 fF.
XN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
