* Gain cell on a row with its drivers
.include timing.spice
.include ../cells/gc2t.spice

vdd vdd 0 {vdd}

* pin stimulus: write 1, write 0, write 1
vsel sel_pin 0 pwl(0 0 1n 0 {1n+t_edge} {vdd} {1n+t_we} {vdd} {1n+t_we+t_edge} 0
+ 8n 0 {8n+t_edge} {vdd} {8n+t_we} {vdd} {8n+t_we+t_edge} 0
+ 16n 0 {16n+t_edge} {vdd} {16n+t_we} {vdd} {16n+t_we+t_edge} 0)
rsel sel_pin sel {r_pin}
vdata data_pin 0 pwl(0 {vdd} 7n {vdd} {7n+t_edge} 0 15n 0 {15n+t_edge} {vdd})
rdata data_pin wbl {r_pin}
cwbl wbl 0 20f
rdum data_pin wbl_rest 20

* write wordline: driver, 60 Ohm and 13 fF of wire, 16 cells
xwwl sel wwl0 vdd 0 wwl_driver
rw1 wwl0 wwl1 20
rw2 wwl1 wwl2 20
rw3 wwl2 wwl3 20
cw1 wwl1 0 4.3f
cw2 wwl2 0 4.3f
cw3 wwl3 0 4.3f

* read wordline of the same row, idle
xrwl 0 rwl0 vrl vdd 0 rwl_driver
rr1 rwl0 rwl1 20
rr2 rwl1 rwl2 20
rr3 rwl2 rwl3 20
cr1 rwl1 0 4.3f
cr2 rwl2 0 4.3f
cr3 rwl3 0 4.3f

* cells: the far one is measured
xc0 wwl1 rwl1 wbl_rest vdd vdd 0 gc2t
xc1 wwl1 rwl1 wbl_rest vdd vdd 0 gc2t
xc2 wwl1 rwl1 wbl_rest vdd vdd 0 gc2t
xc3 wwl1 rwl1 wbl_rest vdd vdd 0 gc2t
xc4 wwl1 rwl1 wbl_rest vdd vdd 0 gc2t
xc5 wwl2 rwl2 wbl_rest vdd vdd 0 gc2t
xc6 wwl2 rwl2 wbl_rest vdd vdd 0 gc2t
xc7 wwl2 rwl2 wbl_rest vdd vdd 0 gc2t
xc8 wwl2 rwl2 wbl_rest vdd vdd 0 gc2t
xc9 wwl2 rwl2 wbl_rest vdd vdd 0 gc2t
xc10 wwl3 rwl3 wbl_rest vdd vdd 0 gc2t
xc11 wwl3 rwl3 wbl_rest vdd vdd 0 gc2t
xc12 wwl3 rwl3 wbl_rest vdd vdd 0 gc2t
xc13 wwl3 rwl3 wbl_rest vdd vdd 0 gc2t
xc14 wwl3 rwl3 wbl_rest vdd vdd 0 gc2t
xcell wwl3 rwl3 wbl vdd vdd 0 gc2t

* read level
xrl vrl vrl vdd 0 read_level

* read device threshold at 100 nA x W/L, source on the read level
itn vdd gtn 120n
xtn gtn gtn vrl 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* idle cell with its storage node forced, for the leakage
xleak vdd vdd vdd vdd vdd 0 gc2t
vsn xleak.sn 0 dc 1

.control
tran 10p 23n
meas tran v0 find v(xcell.sn) at=14.5n
meas tran v1 find v(xcell.sn) at=22.5n
meas tran vrl find v(vrl) at=23n
meas tran vtn_abs find v(gtn) at=23n
meas tran supply find v(vdd) at=23n
* hold a 0 against a 1 on WBL for the leakage
alter vsn dc = $&v0
op
let sn_current = i(vsn)
echo "sn_current = $&sn_current"
rusage everything
.endc
.end
