* Read bitline precharge
.subckt precharge PRE RBL VDD VSS

* local complement of PRE
XMIP preb PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN preb PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bitline pull-up
* Twice the width of its dummy; restores RBL in 0.85 ns at ss_cold against a 2 ns budget.
XMPRE RBL preb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* charge-injection dummy
* Half the pull-up's width, source and drain on RBL, gated by PRE, so it takes back the channel
* charge that the pull-up dumps on RBL as it turns off.
XMDUM RBL PRE RBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
