* StrongARM sense amplifier
.subckt sense_amp SAE RBL CREF Q VDD VSS

* tail
* Long on purpose: it limits the pair's overdrive, so the pair has gain before the latch takes
* over and the latch's own mismatch counts less. Narrow, for a light SAE line.
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* Sized to the offset at the stored-0 common mode, near VDD: W L = 0.9 um2 gives about 4.3 mV of
* Vt spread a device. No wider, since W sets the xr, xc and tail charge swung each read.
XMINR xr RBL tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMINC xc CREF tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled NMOS
* Two fingers of 0.75 um, as wide as the pair's: near VDD the pair's gain is low, and this
* device's mismatch refers to the input at about 0.4 of its own.
XMNR outr outc xr VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNC outc outr xc VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled PMOS
* Two fingers of 0.42 um: outr and outc swing rail to rail every read.
XMPR outr outc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC outc outr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset while SAE is low
* Minimum size: 4 ns of reset is long, and each gate loads SAE.
XMRR outr SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRC outc SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRXR xr SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRXC xc SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch of NAND2s
* outc falls for a stored 1 (RBL below CREF) and sets set_node high. Each latch output drives the
* bottom NMOS, which is on for the whole reset, so its load does not depend on the held data.
XMS1 set_node outc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 set_node reset_node VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 set_node reset_node set_mid VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMS4 set_mid outc VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR1 reset_node outr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 reset_node set_node VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 reset_node set_node reset_mid VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR4 reset_mid outr VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* output buffer
* Sized for the 10 fF Q load within the sense time.
XMQP Q reset_node VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQN Q reset_node VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* balance set_node with a dummy buffer load
XMDP dummy set_node VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN dummy set_node VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
