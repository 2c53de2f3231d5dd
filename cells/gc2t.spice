* Two-transistor gain cell
.subckt gc2t WWL RWL WBL RBL VDD VSS

* write device
* L = 0.35 leaks about 16 pA at fs_hot, well inside the 80 pA retention budget, and writes
* a 0 about 30 mV lower than L = 0.5 at sf_cold, which widens the read window.
XMW WBL WWL SN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read device
* L = 0.5 for Vt matching; W = 0.6 for read current at ss_cold. Its source is the row's RWL.
XMR RBL SN RWL VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* storage capacitor over the cell
XCS VSS SN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

.ends
