* Tracked read level
* VRL is the rail that the selected row's driver returns to; VFB senses it where the rows tap it.
.subckt read_level VRL VFB VDD VSS

* split VDD and the written-0 replica level
* VM sits halfway between VDD and V0, so VM - Vtn centres V_RL between the 0-off and 1-on limits.
* The replica's current, (VDD - V0) / 4R, also biases the amplifier below.
XRT1 VDD RT VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRT2 RT VM VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRB1 VM RB VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRB2 RB VA VSS sky130_fd_pr__res_high_po w=0.35 l=117

* replicate the written 0
* Five copies of MW with the gate at VSS, each near 300 nA, sit where MW stops after a 5 ns write.
XWR1 VD VSS VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR2 VD VSS VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR3 VD VSS VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR4 VD VSS VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR5 VD VSS VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror the replica current: two thirds of it to the reference branch, two thirds to the bias
XMD1 VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 VB VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 VB VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two units, not four: PB's own branch is overhead; the PMOS ratios set the currents.
XMS3 PB VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 PB VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* subtract Vtn: the target level
* XN1 is the read device's replica at 100 nA per square, source at VB, body at VSS.
XN1A VDD VM VB VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN1B VDD VM VB VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bias: the tail takes seven times PB's current and the rail's pull-up four times
* About 1.07 uA a unit at tt, 15.6 uA in all: 7.5 uA of tail, 4.3 uA of pull-up.
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Seven units, 7.5 uA in place of 17 uA: the tail is what the static budget cuts.
XPT1 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT2 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT3 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT4 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT5 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT6 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT7 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The pull-up gives the sink a resting current, so the loop has gain while no row reads.
* It alone charges the 6 pF from 0 V at power-up: four units keep the 4.3 uA of before,
* 1.9 us at sf_cold against t_PU.
XPS1 VRL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS2 VRL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS3 VRL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS4 VRL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier: compare the sensed rail with VB
* Its offset moves V_RL of every column at once, and a stored 1's bitline moves about 4 mV for each
* mV of V_RL at the cold corners, so the pair and the mirror are sized for matching.
* Low-Vt PMOS inputs keep the tail in saturation with the inputs near 0.6 V at 1.62 V.
* L = 0.65 for gain: at fs_hot with 400 uA, Y is near 1 V and T little above it.
* w = 8 for matching; a longer L raises Y's resistance and costs more phase margin than a wider pair.
XPA Y VB T T sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPF D2 VFB T T sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The mirror's L = 0.25 keeps the D2 pole above the loop's unity gain (a 0.5 um mirror cost
* 10 to 15 degrees of phase margin), so its threshold mismatch is cut by source degeneration
* instead: about 19 kOhm, near twice the device's 1/gm, which cuts its share of the offset by 2.7,
* bypassed by 0.2 pF so that the pole stays where it was. Low Vt leaves the pair 0.25 V from drain
* to source at fs_hot over the degeneration's drop.
XND D2 D2 SD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM Y D2 SM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSD SD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSM SM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCSD SD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSM SM VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* decouple VB: the wider pair's gate couples the tail into VB, which cost 5 degrees of phase margin
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* sink the read current
* Rests at the pull-up's current in weak inversion; Y can rise to about 1 V, where it takes milliamps.
* Short and 6 um wide, so its gate adds little to Y.
XM2 VRL Y VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16

* decouple the rail
* About 6 pF: one 0.5 pF unit direct, eleven through about 3.3 kOhm each, 300 Ohm together.
* The series resistance puts a zero near 95 MHz (about 140 MHz with low passives), below the unity
* gain that the loop reaches with a row reading (up to about 320 MHz), with the rail's large
* capacitance as the dominant pole.
* l = 2.6 um: the wider pair raises the unity gain at full load, so the zero moves up from 3.4 um.
XCD1 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE2 VRL VE2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD2 VE2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE3 VRL VE3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD3 VE3 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE4 VRL VE4 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD4 VE4 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE5 VRL VE5 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD5 VE5 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE6 VRL VE6 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD6 VE6 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE7 VRL VE7 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD7 VE7 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE8 VRL VE8 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD8 VE8 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE9 VRL VE9 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD9 VE9 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE10 VRL VE10 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD10 VE10 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE11 VRL VE11 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD11 VE11 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRE12 VRL VE12 VSS sky130_fd_pr__res_high_po w=0.35 l=2.6
XCD12 VE12 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends
