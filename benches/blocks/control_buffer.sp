* PRE and SAE buffers into sixteen columns
.include ../timing.spice
.include ../../cells/precharge.spice
.include ../../cells/ref_sample.spice
.include ../../cells/sense_amp.spice

vdd vdd 0 {vdd}

* read cycle at the pins: PRE falls, SAE fires t_pre_re + t_re_sae later, PRE rises after the latch
.param t_pre_fall = 1n
.param t_sae = {t_pre_fall + t_pre_re + t_re_sae}
.param t_pre_rise = {t_sae + t_latch + t_re_pre}
.param t_sae_fall = {t_pre_fall + t_cycle - 1.5n}
vpre pre_pin 0 pwl(0 {vdd} {t_pre_fall} {vdd} {t_pre_fall+t_edge} 0 {t_pre_rise} 0 {t_pre_rise+t_edge} {vdd})
rpre pre_pin pre {r_pin}
vsae sae_pin 0 pwl(0 0 {t_sae} 0 {t_sae+t_edge} {vdd} {t_sae_fall} {vdd} {t_sae_fall+t_edge} 0)
rsae sae_pin sae {r_pin}

* buffers under test
xpre pre pre0 vdd 0 control_buffer
xsae sae sae0 vdd 0 control_buffer

* read levels at the columns: VREF at K_PIN from its tap resistance and decap, RBL 30 mV under it
vref_src vref_pin 0 {(0.5 + 0.03*k_pin)*vdd}
rvref vref_pin vref 25k
cvref vref 0 1p
vrbl rbl_read 0 {(0.5 + 0.03*k_pin)*vdd - 0.03}

* one column's load on each line: precharge and reference sampler on PRE, sense amplifier on SAE
.subckt column_load PRE SAE VREF RBL_READ VDD VSS
xprecharge PRE rbl VDD VSS precharge
crbl rbl VSS 25f
xsample PRE VREF cref VDD VSS ref_sample
xsense SAE RBL_READ cref_read q VDD VSS sense_amp
rcref VREF cref_read 200
cq q VSS {c_q}
.ends

* line across sixteen columns: 3.6 Ohm and 0.8 fF a column, as the row wires
.subckt line_segment IN OUT VSS
r1 IN OUT 3.6
c1 OUT VSS 0.8f
.ends
xpw1 pre0 pre1 0 line_segment
xpw2 pre1 pre2 0 line_segment
xpw3 pre2 pre3 0 line_segment
xpw4 pre3 pre4 0 line_segment
xpw5 pre4 pre5 0 line_segment
xpw6 pre5 pre6 0 line_segment
xpw7 pre6 pre7 0 line_segment
xpw8 pre7 pre8 0 line_segment
xpw9 pre8 pre9 0 line_segment
xpw10 pre9 pre10 0 line_segment
xpw11 pre10 pre11 0 line_segment
xpw12 pre11 pre12 0 line_segment
xpw13 pre12 pre13 0 line_segment
xpw14 pre13 pre14 0 line_segment
xpw15 pre14 pre15 0 line_segment
xpw16 pre15 pre16 0 line_segment
xsw1 sae0 sae1 0 line_segment
xsw2 sae1 sae2 0 line_segment
xsw3 sae2 sae3 0 line_segment
xsw4 sae3 sae4 0 line_segment
xsw5 sae4 sae5 0 line_segment
xsw6 sae5 sae6 0 line_segment
xsw7 sae6 sae7 0 line_segment
xsw8 sae7 sae8 0 line_segment
xsw9 sae8 sae9 0 line_segment
xsw10 sae9 sae10 0 line_segment
xsw11 sae10 sae11 0 line_segment
xsw12 sae11 sae12 0 line_segment
xsw13 sae12 sae13 0 line_segment
xsw14 sae13 sae14 0 line_segment
xsw15 sae14 sae15 0 line_segment
xsw16 sae15 sae16 0 line_segment

* sixteen columns
xcol1 pre1 sae1 vref rbl_read vdd 0 column_load
xcol2 pre2 sae2 vref rbl_read vdd 0 column_load
xcol3 pre3 sae3 vref rbl_read vdd 0 column_load
xcol4 pre4 sae4 vref rbl_read vdd 0 column_load
xcol5 pre5 sae5 vref rbl_read vdd 0 column_load
xcol6 pre6 sae6 vref rbl_read vdd 0 column_load
xcol7 pre7 sae7 vref rbl_read vdd 0 column_load
xcol8 pre8 sae8 vref rbl_read vdd 0 column_load
xcol9 pre9 sae9 vref rbl_read vdd 0 column_load
xcol10 pre10 sae10 vref rbl_read vdd 0 column_load
xcol11 pre11 sae11 vref rbl_read vdd 0 column_load
xcol12 pre12 sae12 vref rbl_read vdd 0 column_load
xcol13 pre13 sae13 vref rbl_read vdd 0 column_load
xcol14 pre14 sae14 vref rbl_read vdd 0 column_load
xcol15 pre15 sae15 vref rbl_read vdd 0 column_load
xcol16 pre16 sae16 vref rbl_read vdd 0 column_load

* pin to far-end column, both edges of each line
.meas tran pre_fall trig v(pre_pin) val={vdd/2} fall=1 targ v(pre16) val={vdd/2} fall=1
.meas tran pre_rise trig v(pre_pin) val={vdd/2} rise=1 targ v(pre16) val={vdd/2} rise=1
.meas tran sae_rise trig v(sae_pin) val={vdd/2} rise=1 targ v(sae16) val={vdd/2} rise=1
.meas tran sae_fall trig v(sae_pin) val={vdd/2} fall=1 targ v(sae16) val={vdd/2} fall=1

* far-end edges, 10 to 90 %
.meas tran pre_fall_edge trig v(pre16) val={0.9*vdd} fall=1 targ v(pre16) val={0.1*vdd} fall=1
.meas tran pre_rise_edge trig v(pre16) val={0.1*vdd} rise=1 targ v(pre16) val={0.9*vdd} rise=1
.meas tran sae_rise_edge trig v(sae16) val={0.1*vdd} rise=1 targ v(sae16) val={0.9*vdd} rise=1
.meas tran sae_fall_edge trig v(sae16) val={0.9*vdd} fall=1 targ v(sae16) val={0.1*vdd} fall=1

* spread along the line: near and far column at the SAE rise
.meas tran sae_near trig v(sae_pin) val={vdd/2} rise=1 targ v(sae1) val={vdd/2} rise=1

* figures
.meas tran pre_fall_ns param='pre_fall * 1e9'
.meas tran pre_rise_ns param='pre_rise * 1e9'
.meas tran sae_rise_ns param='sae_rise * 1e9'
.meas tran sae_fall_ns param='sae_fall * 1e9'
.meas tran pre_edge_ns param='max(pre_fall_edge, pre_rise_edge) * 1e9'
.meas tran sae_edge_ns param='max(sae_rise_edge, sae_fall_edge) * 1e9'
.meas tran sae_skew_ps param='(sae_rise - sae_near) * 1e12'

.tran 5p {t_sae_fall + 1.5n}
.end
