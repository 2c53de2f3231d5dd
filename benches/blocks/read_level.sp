* Read level under a row of ones and a row of zeros
.include ../timing.spice
.include ../../cells/gc2t.spice

* one column: a cell of each row, precharge and bitline wire
.subckt bitcolumn wwla rwla wwlb rwlb wbl preb vdd vss
xa wwla rwla wbl rbl vdd vss gc2t
xb wwlb rwlb wbl rbl vdd vss gc2t
xpre rbl preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
crbl rbl vss 20f
.ends

* one row: write and read drivers, 60 Ohm and 13 fF per wordline, four taps
.subckt wordlines wsel rsel vrl wwl1 wwl2 wwl3 wwl4 rwl1 rwl2 rwl3 rwl4 vdd vss
xw wsel wwl0 vdd vss wwl_driver
rw1 wwl0 wwl1 15
rw2 wwl1 wwl2 15
rw3 wwl2 wwl3 15
rw4 wwl3 wwl4 15
cw1 wwl1 vss 3.25f
cw2 wwl2 vss 3.25f
cw3 wwl3 vss 3.25f
cw4 wwl4 vss 3.25f
xr rsel rwl0 vrl vdd vss rwl_driver
rr1 rwl0 rwl1 15
rr2 rwl1 rwl2 15
rr3 rwl2 rwl3 15
rr4 rwl3 rwl4 15
cr1 rwl1 vss 3.25f
cr2 rwl2 vss 3.25f
cr3 rwl3 vss 3.25f
cr4 rwl4 vss 3.25f
.ends

* supplies: read_level has its own for the static current
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* pins: write row a with ones, row b with zeros, then read a, then read b
.param ta = 15n
.param tb = 25n
.param t_rd = {t_re_sae + t_latch}
vwa wa_pin 0 pwl(0 0 1n 0 {1n+t_edge} {vdd} {1n+t_we} {vdd} {1n+t_we+t_edge} 0)
vwb wb_pin 0 pwl(0 0 8n 0 {8n+t_edge} {vdd} {8n+t_we} {vdd} {8n+t_we+t_edge} 0)
vd d_pin 0 pwl(0 {vdd} 7n {vdd} {7n+t_edge} 0)
vra ra_pin 0 pwl(0 0 {ta} 0 {ta+t_edge} {vdd} {ta+t_rd} {vdd} {ta+t_rd+t_edge} 0)
vrb rb_pin 0 pwl(0 0 {tb} 0 {tb+t_edge} {vdd} {tb+t_rd} {vdd} {tb+t_rd+t_edge} 0)
vp pre_pin 0 pwl(0 0 {ta-0.5n} 0 {ta-0.5n+t_edge} {vdd} {ta+t_rd+1n} {vdd} {ta+t_rd+1n+t_edge} 0
+ {tb-0.5n} 0 {tb-0.5n+t_edge} {vdd} {tb+t_rd+1n} {vdd} {tb+t_rd+1n+t_edge} 0)
r1 wa_pin wa {r_pin}
r2 wb_pin wb {r_pin}
r3 d_pin wbl 20
r4 ra_pin ra {r_pin}
r5 rb_pin rb {r_pin}
r6 pre_pin preb {r_pin}

* device under test
xdut vrl vrl vdl 0 read_level

* two rows of 16 cells
xrowa wa ra vrl wwla1 wwla2 wwla3 wwla4 rwla1 rwla2 rwla3 rwla4 vdd 0 wordlines
xrowb wb rb vrl wwlb1 wwlb2 wwlb3 wwlb4 rwlb1 rwlb2 rwlb3 rwlb4 vdd 0 wordlines
xcol0 wwla1 rwla1 wwlb1 rwlb1 wbl preb vdd 0 bitcolumn
xcol1 wwla1 rwla1 wwlb1 rwlb1 wbl preb vdd 0 bitcolumn
xcol2 wwla1 rwla1 wwlb1 rwlb1 wbl preb vdd 0 bitcolumn
xcol3 wwla1 rwla1 wwlb1 rwlb1 wbl preb vdd 0 bitcolumn
xcol4 wwla2 rwla2 wwlb2 rwlb2 wbl preb vdd 0 bitcolumn
xcol5 wwla2 rwla2 wwlb2 rwlb2 wbl preb vdd 0 bitcolumn
xcol6 wwla2 rwla2 wwlb2 rwlb2 wbl preb vdd 0 bitcolumn
xcol7 wwla2 rwla2 wwlb2 rwlb2 wbl preb vdd 0 bitcolumn
xcol8 wwla3 rwla3 wwlb3 rwlb3 wbl preb vdd 0 bitcolumn
xcol9 wwla3 rwla3 wwlb3 rwlb3 wbl preb vdd 0 bitcolumn
xcol10 wwla3 rwla3 wwlb3 rwlb3 wbl preb vdd 0 bitcolumn
xcol11 wwla3 rwla3 wwlb3 rwlb3 wbl preb vdd 0 bitcolumn
xcol12 wwla4 rwla4 wwlb4 rwlb4 wbl preb vdd 0 bitcolumn
xcol13 wwla4 rwla4 wwlb4 rwlb4 wbl preb vdd 0 bitcolumn
xcol14 wwla4 rwla4 wwlb4 rwlb4 wbl preb vdd 0 bitcolumn
xcol15 wwla4 rwla4 wwlb4 rwlb4 wbl preb vdd 0 bitcolumn

* idle level and static current
.meas tran vrl find v(vrl) at={ta-0.5n}
.meas tran idle avg i(vdl) from={ta-4n} to={ta-0.5n}

* far-end read wordline at the strobe, ones then zeros
.meas tran rwl1 find v(rwla4) at={ta+t_re_sae}
.meas tran rwl0 find v(rwlb4) at={tb+t_re_sae}
.meas tran peak1 max v(vrl) from={ta} to={ta+t_rd+1n}
.meas tran peak0 max v(vrl) from={tb} to={tb+t_rd+1n}

* read_level supply charge over the read cycle of ones
.meas tran qrl integ i(vdl) from={ta-0.5n} to={ta+9.5n}
.meas tran supply find v(vdl) at={ta}

* figures
.meas tran ivdd_ua param='-idle * 1e6'
.meas tran rwl_rise1_mv param='(rwl1 - vrl) * 1000'
.meas tran rwl_rise0_mv param='(rwl0 - vrl) * 1000'
.meas tran rwl_shift1_mv param='abs(rwl1 - vrl) * 1000'
.meas tran vrl_data_mv param='abs(rwl1 - rwl0) * 1000'
.meas tran vrl_peak1_mv param='(peak1 - vrl) * 1000'
.meas tran vrl_peak0_mv param='(peak0 - vrl) * 1000'
.meas tran e_cycle_pj param='-qrl * supply * 1e12'

.tran 10p 33n
.end
