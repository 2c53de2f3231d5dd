* Read wordline path from RE
.include ../timing.spice
.include ../../cells/gc2t.spice

vdd vdd 0 {vdd}

* pins: address 5 held, RE high for 3.5 ns
vre re_pin 0 pwl(0 0 2n 0 {2n+t_edge} {vdd} 5.5n {vdd} {5.5n+t_edge} 0)
rre re_pin re {r_pin}
va0 a0 0 {vdd}
va2 a2 0 {vdd}

* RE through the release gate, SAE low, into the read decoder; each unused output loaded like a
* driver input
vsae sae 0 0
xrel re sae ren vdd 0 rwl_release
xdec ren a0 0 a2 0 y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 vdd 0 decoder4
cy0 y0 0 3f
cy1 y1 0 3f
cy2 y2 0 3f
cy3 y3 0 3f
cy4 y4 0 3f
cy6 y6 0 3f
cy7 y7 0 3f
cy8 y8 0 3f
cy9 y9 0 3f
cy10 y10 0 3f
cy11 y11 0 3f
cy12 y12 0 3f
cy13 y13 0 3f
cy14 y14 0 3f
cy15 y15 0 3f

* device under test, read level and 60 Ohm, 13 fF of row wire
xdut y5 rwl0 vrl vdd 0 rwl_driver
xrl vrl vrl vdd 0 read_level
rr1 rwl0 rwl1 15
rr2 rwl1 rwl2 15
rr3 rwl2 rwl3 15
rr4 rwl3 rwl4 15
cr1 rwl1 0 3.25f
cr2 rwl2 0 3.25f
cr3 rwl3 0 3.25f
cr4 rwl4 0 3.25f

* 16 cells holding a 0, bitlines precharged
xc0 0 rwl1 0 vdd vdd 0 gc2t
xc1 0 rwl1 0 vdd vdd 0 gc2t
xc2 0 rwl1 0 vdd vdd 0 gc2t
xc3 0 rwl1 0 vdd vdd 0 gc2t
xc4 0 rwl2 0 vdd vdd 0 gc2t
xc5 0 rwl2 0 vdd vdd 0 gc2t
xc6 0 rwl2 0 vdd vdd 0 gc2t
xc7 0 rwl2 0 vdd vdd 0 gc2t
xc8 0 rwl3 0 vdd vdd 0 gc2t
xc9 0 rwl3 0 vdd vdd 0 gc2t
xc10 0 rwl3 0 vdd vdd 0 gc2t
xc11 0 rwl3 0 vdd vdd 0 gc2t
xc12 0 rwl4 0 vdd vdd 0 gc2t
xc13 0 rwl4 0 vdd vdd 0 gc2t
xc14 0 rwl4 0 vdd vdd 0 gc2t
xc15 0 rwl4 0 vdd vdd 0 gc2t

* thresholds that follow the read level
bmid mid 0 v=v(rwl4)-(v(vdd)+v(vrl))/2
bhi hi 0 v=v(rwl4)-v(vrl)-0.9*(v(vdd)-v(vrl))
blo lo 0 v=v(rwl4)-v(vrl)-0.1*(v(vdd)-v(vrl))

* figures
.meas tran vrl find v(vrl) at=1.9n
.meas tran on_delay trig v(re_pin) val={vdd/2} rise=1 targ v(mid) val=0 fall=1
.meas tran off_delay trig v(re_pin) val={vdd/2} fall=1 targ v(mid) val=0 rise=1
.meas tran fall_time trig v(hi) val=0 fall=1 targ v(lo) val=0 fall=1
.meas tran rise_time trig v(lo) val=0 rise=1 targ v(hi) val=0 rise=1
.meas tran rwl_end find v(rwl4) at=5.5n
.meas tran t_re_rwl_ns param='on_delay * 1e9'
.meas tran t_re_rwl_off_ns param='off_delay * 1e9'
.meas tran rwl_fall_ns param='fall_time * 1e9'
.meas tran rwl_rise_ns param='rise_time * 1e9'
.meas tran rwl_drop_mv param='(rwl_end - vrl) * 1000'

.tran 5p 8n
.end
