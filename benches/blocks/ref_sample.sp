* Reference sampler bench
.include ../timing.spice
.include ../../cells/precharge.spice
.include ../../cells/ref_sample.spice
.include ../../cells/sense_amp.spice

* stimulus levels and loads
.param vref_level = {0.86*vdd}
.param r_vref = 25k
.param c_vref = 1p
.param c_rbl_wire = 15f
.param c_wbl_rbl = 1.5f
.param v_one = {vdd}
.param v_zero = 1.0

* supply
vdd vdd 0 {vdd}

* PRE and SAE pins: a read in cycles 0 and 1, no strobe in cycle 2
vpre pre_pin 0 pulse({vdd} 0 1n {t_edge} {t_edge} {5n-t_edge} {t_cycle})
rpre pre_pin pre {r_pin}
vsae sae_pin 0 pwl(0 0 3.5n 0 {3.5n+t_edge} {vdd} 6n {vdd} {6n+t_edge} 0
+ 13.5n 0 {13.5n+t_edge} {vdd} 16n {vdd} {16n+t_edge} 0)
rsae sae_pin sae {r_pin}

* reference from a tap: 25 kOhm with the VREF decap (ideal stand-in for the tap multiplexer's MIM)
vref_src vref_pin 0 {vref_level}
rvref vref_pin vref {r_vref}
cvref vref 0 {c_vref}

* block under test
xdut pre vref cref vdd 0 ref_sample

* bitline side of the column: precharge, 16 read-device drains, wire and WBL coupling
* The read devices copy gc2t's MR; their rows are idle (RWL at VDD), with eight cells at 1 and eight at 0.
xprecharge pre rbl vdd 0 precharge
vsn_one sn_one 0 {v_one}
vsn_zero sn_zero 0 {v_zero}
xmr0 rbl sn_one vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr1 rbl sn_zero vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr2 rbl sn_one vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr3 rbl sn_zero vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr4 rbl sn_one vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr5 rbl sn_zero vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr6 rbl sn_one vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr7 rbl sn_zero vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr8 rbl sn_one vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr9 rbl sn_zero vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr10 rbl sn_one vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr11 rbl sn_zero vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr12 rbl sn_one vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr13 rbl sn_zero vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr14 rbl sn_one vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr15 rbl sn_zero vdd 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
crbl_wire rbl 0 {c_rbl_wire}
vwbl wbl 0 0
cwbl_rbl wbl rbl {c_wbl_rbl}

* sense amplifier on both inputs and its Q load
xsense sae rbl cref q vdd 0 sense_amp
cq q 0 {c_q}

* charge probes: cycle 1 pulls CREF about 0.4 V off VREF; cycle 2 takes 1.1 fC from each input in turn
iref_probe cref 0 pwl(0 0 12n 0 {12n+t_edge} 7u 13n 7u {13n+t_edge} 0
+ 22n 0 {22n+t_edge} 1u 23.1n 1u {23.1n+t_edge} 0)
irbl_probe rbl 0 pwl(0 0 24n 0 {24n+t_edge} 1u 25.1n 1u {25.1n+t_edge} 0)

.control
tran 5p 30n
let vsup = v(vdd)[0]

* measure tracking 4 ns after PRE rises, after a read and after a large disturbance
meas tran ref_read find v(vref) at=10n
meas tran cref_read find v(cref) at=10n
meas tran ref_step find v(vref) at=20n
meas tran cref_step find v(cref) at=20n
meas tran ref_before find v(vref) at=15.9n
meas tran cref_before find v(cref) at=15.9n
meas tran ref_min min v(vref) from=16n to=20n
meas tran ref_idle find v(vref) at=5.9n
meas tran ref_open find v(vref) at=3.4n
meas tran cref_open find v(cref) at=3.4n
meas tran rbl_open find v(rbl) at=3.4n
meas tran ref_read_min min v(vref) from=6n to=10n
meas tran cref_strobe find v(cref) at=5.9n
let track_read_mv = abs(cref_read - ref_read)*1000
let track_step_mv = abs(cref_step - ref_step)*1000
let track_err_mv = max(track_read_mv, track_step_mv)
let disturbance_mv = (cref_before - ref_before)*1000
let vref_dip_mv = (ref_before - ref_min)*1000
let kick_read_mv = (cref_strobe - ref_idle)*1000
let inject_cref_mv = (cref_open - ref_open)*1000
let inject_rbl_mv = (rbl_open - vsup)*1000
let vref_dip_read_mv = (ref_idle - ref_read_min)*1000

* measure each input's capacitance from its step under a 1.2 fC probe
meas tran cref_0 find v(cref) at=21.9n
meas tran cref_1 find v(cref) at=23.8n
meas tran rbl_0 find v(rbl) at=23.9n
meas tran rbl_1 find v(rbl) at=25.8n
let charge = 1u*(23.1n - 22.1n + 0.1n)
let c_ref_ff = charge/(cref_0 - cref_1)*1e15
let c_rbl_ff = charge/(rbl_0 - rbl_1)*1e15
let c_ratio = c_ref_ff/c_rbl_ff
print track_read_mv track_step_mv track_err_mv inject_cref_mv inject_rbl_mv kick_read_mv vref_dip_read_mv disturbance_mv vref_dip_mv c_ref_ff c_rbl_ff c_ratio
rusage everything
.endc
.end
