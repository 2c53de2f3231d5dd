* Read wordline release against the sense amplifiers' decision
.include ../timing.spice
.include ../../cells/gc2t.spice
.include ../../cells/sense_amp.spice

vdd vdd 0 {vdd}

* a strobe with RE low sets every Q to 0; then a read at the pins: RE, then SAE t_re_sae later, RE
* falls t_latch after SAE
.param t_clear = 0.5n
.param t_re = 3n
.param t_sae = {t_re + t_re_sae}
.param t_re_fall = {t_sae + t_latch}
.param t_sae_fall = {t_re + t_re_sae + 3.5n}
vre re_pin 0 pwl(0 0 {t_re} 0 {t_re+t_edge} {vdd} {t_re_fall} {vdd} {t_re_fall+t_edge} 0)
rre re_pin re {r_pin}
vsae sae_pin 0 pwl(0 0 {t_clear} 0 {t_clear+t_edge} {vdd} {t_clear+1n} {vdd} {t_clear+1n+t_edge} 0
+ {t_sae} 0 {t_sae+t_edge} {vdd} {t_sae_fall} {vdd} {t_sae_fall+t_edge} 0)
rsae sae_pin sae {r_pin}

* SAE line: the buffer, 3.6 Ohm and 0.8 fF of wire a column, sixteen sense amplifiers
xbuffer sae sae0 vdd 0 control_buffer
.subckt sae_segment IN OUT RBL CREF VDD VSS
r1 IN OUT 3.6
c1 OUT VSS 0.8f
xsense OUT RBL CREF q VDD VSS sense_amp
cq q VSS {c_q}
.ends
* every input 30 mV below its reference, as a read of 1 near its flip, after 200 mV above it for the
* first strobe; the far column's Q is timed
.param vref_level = {(0.5 + 0.03*k_pin)*vdd}
vref_level cref 0 {vref_level}
vrbl_level rbl 0 pwl(0 {vref_level+0.2} {t_clear+2n} {vref_level+0.2} {t_clear+2n+t_edge} {vref_level-0.03})
xs1 sae0 sae1 rbl cref vdd 0 sae_segment
xs2 sae1 sae2 rbl cref vdd 0 sae_segment
xs3 sae2 sae3 rbl cref vdd 0 sae_segment
xs4 sae3 sae4 rbl cref vdd 0 sae_segment
xs5 sae4 sae5 rbl cref vdd 0 sae_segment
xs6 sae5 sae6 rbl cref vdd 0 sae_segment
xs7 sae6 sae7 rbl cref vdd 0 sae_segment
xs8 sae7 sae8 rbl cref vdd 0 sae_segment
xs9 sae8 sae9 rbl cref vdd 0 sae_segment
xs10 sae9 sae10 rbl cref vdd 0 sae_segment
xs11 sae10 sae11 rbl cref vdd 0 sae_segment
xs12 sae11 sae12 rbl cref vdd 0 sae_segment
xs13 sae12 sae13 rbl cref vdd 0 sae_segment
xs14 sae13 sae14 rbl cref vdd 0 sae_segment
xs15 sae14 sae15 rbl cref vdd 0 sae_segment
r16 sae15 sae16 3.6
c16 sae16 0 0.8f
xfar sae16 rbl_far cref_far q vdd 0 sense_amp
cq q 0 {c_q}
vrbl_far rbl_far 0 pwl(0 {vref_level+0.2} {t_clear+2n} {vref_level+0.2} {t_clear+2n+t_edge} {vref_level-0.03})
vcref_far cref_far 0 {vref_level}

* block under test: RE gated by the delayed SAE line, into the read decoder at row 0
xdut re sae0 ren vdd 0 rwl_release
xdec ren 0 0 0 0 y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 vdd 0 decoder4
cy1 y1 0 3f
cy2 y2 0 3f
cy3 y3 0 3f
cy4 y4 0 3f
cy5 y5 0 3f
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

* row 0's driver, read level and 60 Ohm, 13 fF of row wire with 16 cells holding 0
xdrv y0 rwl0 vrl vdd 0 rwl_driver
xrl vrl vrl vdd 0 read_level
rr1 rwl0 rwl1 15
rr2 rwl1 rwl2 15
rr3 rwl2 rwl3 15
rr4 rwl3 rwl4 15
cr1 rwl1 0 3.25f
cr2 rwl2 0 3.25f
cr3 rwl3 0 3.25f
cr4 rwl4 0 3.25f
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

* far-end RWL 10 % of its swing above the read level, where the selected cells start to let go
bleave leave 0 v=v(rwl4)-v(vrl)-0.1*(v(vdd)-v(vrl))

* figures: the far amplifier's t_SA, and the far wordline leaving the read level, both from the far SAE
.meas tran t_sa trig v(sae16) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1
.meas tran t_leave trig v(sae16) val={vdd/2} rise=2 targ v(leave) val=0 rise=1
.meas tran t_sa_ns param='t_sa * 1e9'
.meas tran t_release_ns param='t_leave * 1e9'
.meas tran hold_after_sense_ns param='(t_leave - t_sa) * 1e9'

.tran 5p {t_sae_fall + 1n}
.end
