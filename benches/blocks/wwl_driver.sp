* Write wordline path from WE
.include ../timing.spice
.include ../../cells/gc2t.spice

vdd vdd 0 {vdd}

* pins: address 5 held, WE high for 5 ns
vwe we_pin 0 pwl(0 0 2n 0 {2n+t_edge} {vdd} {2n+t_we} {vdd} {2n+t_we+t_edge} 0)
rwe we_pin we {r_pin}
va0 a0 0 {vdd}
va2 a2 0 {vdd}

* write decoder, each unused output loaded like a driver input
xdec we a0 0 a2 0 y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 vdd 0 decoder4
cy0 y0 0 2f
cy1 y1 0 2f
cy2 y2 0 2f
cy3 y3 0 2f
cy4 y4 0 2f
cy6 y6 0 2f
cy7 y7 0 2f
cy8 y8 0 2f
cy9 y9 0 2f
cy10 y10 0 2f
cy11 y11 0 2f
cy12 y12 0 2f
cy13 y13 0 2f
cy14 y14 0 2f
cy15 y15 0 2f

* device under test and 60 Ohm, 13 fF of row wire
xdut y5 wwl0 vdd 0 wwl_driver
rw1 wwl0 wwl1 15
rw2 wwl1 wwl2 15
rw3 wwl2 wwl3 15
rw4 wwl3 wwl4 15
cw1 wwl1 0 3.25f
cw2 wwl2 0 3.25f
cw3 wwl3 0 3.25f
cw4 wwl4 0 3.25f

* 16 idle cells: read wordline and bitlines at VDD
xc0 wwl1 vdd vdd vdd vdd 0 gc2t
xc1 wwl1 vdd vdd vdd vdd 0 gc2t
xc2 wwl1 vdd vdd vdd vdd 0 gc2t
xc3 wwl1 vdd vdd vdd vdd 0 gc2t
xc4 wwl2 vdd vdd vdd vdd 0 gc2t
xc5 wwl2 vdd vdd vdd vdd 0 gc2t
xc6 wwl2 vdd vdd vdd vdd 0 gc2t
xc7 wwl2 vdd vdd vdd vdd 0 gc2t
xc8 wwl3 vdd vdd vdd vdd 0 gc2t
xc9 wwl3 vdd vdd vdd vdd 0 gc2t
xc10 wwl3 vdd vdd vdd vdd 0 gc2t
xc11 wwl3 vdd vdd vdd vdd 0 gc2t
xc12 wwl4 vdd vdd vdd vdd 0 gc2t
xc13 wwl4 vdd vdd vdd vdd 0 gc2t
xc14 wwl4 vdd vdd vdd vdd 0 gc2t
xc15 wwl4 vdd vdd vdd vdd 0 gc2t

* figures
.meas tran on_delay trig v(we_pin) val={vdd/2} rise=1 targ v(wwl4) val={vdd/2} fall=1
.meas tran off_delay trig v(we_pin) val={vdd/2} fall=1 targ v(wwl4) val={vdd/2} rise=1
.meas tran fall_time trig v(wwl4) val={0.9*vdd} fall=1 targ v(wwl4) val={0.1*vdd} fall=1
.meas tran rise_time trig v(wwl4) val={0.1*vdd} rise=1 targ v(wwl4) val={0.9*vdd} rise=1
.meas tran pulse trig v(wwl4) val={vdd/2} fall=1 targ v(wwl4) val={vdd/2} rise=1
.meas tran t_we_wwl_ns param='on_delay * 1e9'
.meas tran t_we_wwl_off_ns param='off_delay * 1e9'
.meas tran wwl_fall_ns param='fall_time * 1e9'
.meas tran wwl_rise_ns param='rise_time * 1e9'
.meas tran wwl_edge_ns param='max(fall_time, rise_time) * 1e9'
.meas tran wwl_pulse_ns param='pulse * 1e9'

.tran 5p 10n
.end
