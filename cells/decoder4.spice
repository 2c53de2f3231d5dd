* Four-to-sixteen decoder with enable
.subckt decoder4 EN A0 A1 A2 A3 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15 VDD VSS

* complement the address
XIN0 B0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 B0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 B1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 B1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 B2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 B2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 B3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 B3 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* predecode A1 A0 into P0..P3
XP0 P0 B0 B1 VDD VSS decoder4_and2
XP1 P1 A0 B1 VDD VSS decoder4_and2
XP2 P2 B0 A1 VDD VSS decoder4_and2
XP3 P3 A0 A1 VDD VSS decoder4_and2

* predecode A3 A2 into Q0..Q3
XQ0 Q0 B2 B3 VDD VSS decoder4_and2
XQ1 Q1 A2 B3 VDD VSS decoder4_and2
XQ2 Q2 B2 A3 VDD VSS decoder4_and2
XQ3 Q3 A2 A3 VDD VSS decoder4_and2

* gate each word with the enable
XY0 Y0 EN P0 Q0 VDD VSS decoder4_and3
XY1 Y1 EN P1 Q0 VDD VSS decoder4_and3
XY2 Y2 EN P2 Q0 VDD VSS decoder4_and3
XY3 Y3 EN P3 Q0 VDD VSS decoder4_and3
XY4 Y4 EN P0 Q1 VDD VSS decoder4_and3
XY5 Y5 EN P1 Q1 VDD VSS decoder4_and3
XY6 Y6 EN P2 Q1 VDD VSS decoder4_and3
XY7 Y7 EN P3 Q1 VDD VSS decoder4_and3
XY8 Y8 EN P0 Q2 VDD VSS decoder4_and3
XY9 Y9 EN P1 Q2 VDD VSS decoder4_and3
XY10 Y10 EN P2 Q2 VDD VSS decoder4_and3
XY11 Y11 EN P3 Q2 VDD VSS decoder4_and3
XY12 Y12 EN P0 Q3 VDD VSS decoder4_and3
XY13 Y13 EN P1 Q3 VDD VSS decoder4_and3
XY14 Y14 EN P2 Q3 VDD VSS decoder4_and3
XY15 Y15 EN P3 Q3 VDD VSS decoder4_and3

.ends

* two-input AND: NAND2 and inverter
.subckt decoder4_and2 Y A B VDD VSS
XNA X A S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB S B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNY Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPY Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* three-input AND: NAND3 and inverter
* The enable takes the NMOS next to the output because it arrives last.
.subckt decoder4_and3 Y E A B VDD VSS
XNE X E S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA S1 A S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB S2 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPE X E VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNY Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPY Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
