* Precharge restore bench
.include ../timing.spice
.include ../../cells/precharge.spice

* supply
vdd vdd 0 {vdd}

* PRE pin: low while the bitline is pulled down, then rises at 3 ns
vpre pre_pin 0 pwl(0 0 3n 0 {3n+t_edge} {vdd})
rpre pre_pin pre {r_pin}

* pull RBL to VDD - 0.7 V through a transmission gate that opens at 2 ns
vlow low 0 {vdd-0.7}
vset set_pin 0 pwl(0 {vdd} 2n {vdd} {2n+t_edge} 0)
vsetb setb_pin 0 pwl(0 0 2n 0 {2n+t_edge} {vdd})
rset set_pin set {r_pin}
rsetb setb_pin setb {r_pin}
xsetn low set rbl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp low setb rbl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bitline load
crbl rbl 0 25f

* block under test
xdut pre rbl vdd 0 precharge

.control
tran 5p 8n
let vsup = v(vdd)[0]
let vhalf = vsup/2
let vtarget = vsup - 0.01

* measure the restore from PRE at the block pin
meas tran rbl_start_v find v(rbl) at=2.9n
meas tran t_pre find time when v(pre)=$&vhalf rise=1
meas tran t_done find time when v(rbl)=$&vtarget rise=1
let t_restore_ns = (t_done - t_pre)*1e9
meas tran rbl_2ns find v(rbl) at=5.05n
let err_2ns_mv = (vsup - rbl_2ns)*1000
print t_restore_ns err_2ns_mv
rusage everything
.endc
.end
