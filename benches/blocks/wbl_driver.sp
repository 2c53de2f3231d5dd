* Write bitline driver testbench
.include ../timing.spice

vdd vdd 0 {vdd}

* drive D from the pin through its source impedance
vpin dpin 0 pulse(0 {vdd} 2n {t_edge} {t_edge} 5n 10n)
rpin dpin d {r_pin}

xdut d wbl_near vdd 0 wbl_driver

* load the bitline: wire as two pi sections of 5.5 fF and 15 Ohm each
cwire1 wbl_near 0 2.75f
rwire1 wbl_near wbl_mid 15
cwire2 wbl_mid 0 5.5f
rwire2 wbl_mid wbl 15
cwire3 wbl 0 2.75f

* couple to the read bitline, held by its precharge
ccouple wbl rbl 1.5f
vrbl rbl 0 {vdd}

* load with sixteen idle write devices, gate on WWL at VDD, each on its own storage node
.subckt write_device_load WBL VDD VSS
XMW SN VDD WBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstore SN VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
.ends
xcell0 wbl vdd 0 write_device_load
xcell1 wbl vdd 0 write_device_load
xcell2 wbl vdd 0 write_device_load
xcell3 wbl vdd 0 write_device_load
xcell4 wbl vdd 0 write_device_load
xcell5 wbl vdd 0 write_device_load
xcell6 wbl vdd 0 write_device_load
xcell7 wbl vdd 0 write_device_load
xcell8 wbl vdd 0 write_device_load
xcell9 wbl vdd 0 write_device_load
xcell10 wbl vdd 0 write_device_load
xcell11 wbl vdd 0 write_device_load
xcell12 wbl vdd 0 write_device_load
xcell13 wbl vdd 0 write_device_load
xcell14 wbl vdd 0 write_device_load
xcell15 wbl vdd 0 write_device_load

.control
save d wbl wbl_near vdd
tran 5p 12n
meas tran vsupply find v(vdd) at=1n
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
let vhalf = 0.5*vsupply
meas tran wbl_rise_s trig v(wbl) val=vlow rise=1 targ v(wbl) val=vhigh rise=1
meas tran wbl_fall_s trig v(wbl) val=vhigh fall=1 targ v(wbl) val=vlow fall=1
meas tran delay_rise_s trig v(d) val=vhalf rise=1 targ v(wbl) val=vhalf rise=1
meas tran delay_fall_s trig v(d) val=vhalf fall=1 targ v(wbl) val=vhalf fall=1
let wbl_rise_ns = wbl_rise_s*1e9
let wbl_fall_ns = wbl_fall_s*1e9
let wbl_delay_rise_ns = delay_rise_s*1e9
let wbl_delay_fall_ns = delay_fall_s*1e9
print wbl_rise_ns wbl_fall_ns wbl_delay_rise_ns wbl_delay_fall_ns
rusage everything
.endc
.end
