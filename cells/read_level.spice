* Tracked read level
.subckt read_level VRL VDD VSS

* split VDD and the written-0 replica level
* VM sits halfway between VDD and V0, so VM - Vtn centres V_RL between the 0-off and 1-on limits.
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

* mirror the replica current
XMD1 VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 VG VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 VG VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* subtract Vtn, then shift down to the sink gate
* XN1 is the read device's replica at 100 nA per square, source near V_RL, body at VSS.
* XP1 is a low-Vt PMOS in its own n-well; at the cold corners VG bottoms out near VSS, which
* only lowers the branch current, because the loop XN1 XP1 XO XN2 still sets VRL = VB.
XN1A VDD VM VB VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN1B VDD VM VB VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP1 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pair, eight times the branch above
XN2A VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2B VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2C VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2D VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2E VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2F VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2G VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2H VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2I VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2J VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2K VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2L VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2M VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2N VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2O VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2P VDD VM VRL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* sink the read current
XOA VSS VG VRL VRL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB VSS VG VRL VRL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOC VSS VG VRL VRL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOD VSS VG VRL VRL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOE VSS VG VRL VRL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOF VSS VG VRL VRL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOG VSS VG VRL VRL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOH VSS VG VRL VRL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decouple the rail
* About 6 pF, placed over the row drivers and decoders. The rail takes the charge of sixteen
* discharging bitlines within a nanosecond; with 2 pF its rise starved the 1 reads at ss_cold.
XCD1 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD2 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD3 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD4 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD5 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD6 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD7 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD8 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD9 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD10 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD11 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD12 VRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends
