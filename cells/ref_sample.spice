* Reference sampler
.subckt ref_sample PRE VREF CREF VDD VSS

* local complement of PRE
XMIP preb PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN preb PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low-Vt transmission gate
* Sized for the low and mid taps at ss_cold, where both halves are near threshold: a CREF 0.3 V off
* must settle within 5 mV in 4 ns at tap 0.
XMTN VREF PRE CREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP VREF preb CREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge-injection dummies
* About half the width of each switch half, source and drain on CREF, gated the other way, so they
* take back the channel charge that the switch dumps on CREF as PRE falls. The PMOS dummy is a little
* wider, so that CREF steps by about as much as the precharge leaves on RBL at the high taps.
XMDN CREF preb CREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP CREF PRE CREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78

* reference hold capacitor
* In the drawn column CREF is a replica of RBL, the same met2 between VSS shields the whole height of
* the array, so most of C_REF is wire like C_RBL's and does not move with the capacitor corner. The
* MIM is the remainder: at the kit's minimum, 1 um square, C_REF/C_RBL is 1.04 at tt in column_caps on
* the extracted column (1.02 to 1.06 over the five corners); a larger MIM only adds to the excess.
XCREF VSS CREF sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
.ends
