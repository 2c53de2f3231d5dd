* Sense amplifier bench
.include ../timing.spice
.include ../../cells/ref_sample.spice
.include ../../cells/sense_amp.spice

* stimulus levels
.param vref_level = {(0.5 + 0.03*k_pin)*vdd}
.param d_in = 0.03
.param vd = 0
.param d_prev = 0.03

* read cycle edges, as at the pins
.param t_pre_fall = 0.5n
.param t_sae = {t_pre_fall + t_pre_re + t_re_sae}
.param t_decided = {t_sae + t_latch}
.param t_pre_rise = {t_decided + t_re_pre}
.param t_sae_fall = {t_cycle - 1.5n}
.param t_level = {t_pre_rise + 0.5n}

* supply
vdd vdd 0 {vdd}

* PRE and SAE pins, one read a cycle
vpre pre_pin 0 pulse({vdd} 0 {t_pre_fall} {t_edge} {t_edge} {t_pre_rise - t_pre_fall - t_edge} {t_cycle})
rpre pre_pin pre {r_pin}
vsae sae_pin 0 pulse(0 {vdd} {t_sae} {t_edge} {t_edge} {t_sae_fall - t_sae - t_edge} {t_cycle})
rsae sae_pin sae {r_pin}

* input levels, each set while PRE is high before its read: cycle 0 sets Q = 0, cycle 1 a stored 1,
* cycle 2 a stored 0 (or a 1 for the second search), cycle 3 the search step
vcref_src cref_pin 0 {vref_level}
vrbl_src rbl_pin 0 pwl(0 {vref_level+0.2} {t_level} {vref_level+0.2}
+ {t_level+t_edge} {vref_level-d_in} {t_level+t_cycle} {vref_level-d_in}
+ {t_level+t_cycle+t_edge} {vref_level+d_prev} {t_level+2*t_cycle} {vref_level+d_prev}
+ {t_level+2*t_cycle+t_edge} {vref_level+vd})
rcref_src cref_pin cref_in {r_pin}
rrbl_src rbl_pin rbl_in {r_pin}

* sample both inputs onto matched floating capacitors while PRE is high
* A second ref_sample stands in for the bitline, so both inputs float on equal capacitance at SAE.
xsample_rbl pre rbl_in rbl vdd 0 ref_sample
xsample_cref pre cref_in cref vdd 0 ref_sample

* wire of the drawn column on each input
* Most of C_REF is the met2 replica of RBL, which only the layout holds: the column's C-only
* extraction puts 19.4 fF of wire on RBL and on CREF. With the sampler's own 10.2 fF (c_ref_ff of
* blk_ref_sample at tt) each input then floats on about the 28.6 fF of C_RBL and 29.9 fF of C_REF
* that column_caps gives at tt; without it the kick reads about three times too large.
cwire_rbl rbl 0 19.4f
cwire_cref cref 0 19.4f

* edge times in ns as node voltages: measures in the control block cannot read parameters
vtime_cycle time_cycle 0 {t_cycle*1e9}
vtime_sae time_sae 0 {t_sae*1e9}
vtime_decided time_decided 0 {t_decided*1e9}

* block under test and its load
xdut sae rbl cref q vdd 0 sense_amp
cq q 0 {c_q}

.control
* read the edge times into shell variables, which outlive each analysis's plot
op
let cycle = v(time_cycle)*1e-9
let sae = v(time_sae)*1e-9
let decided = v(time_decided)*1e-9
let stop_time = 4*cycle
let one_time = cycle
let zero_time = 2*cycle
let before_one_time = cycle + sae - 0.1e-9
let after_one_time = cycle + decided
let before_zero_time = 2*cycle + sae - 0.1e-9
let after_zero_time = 2*cycle + decided
let search_time = 4*cycle - 0.5e-9
set stop = "$&stop_time"
set one = "$&one_time"
set zero = "$&zero_time"
set before_one = "$&before_one_time"
set after_one = "$&after_one_time"
set before_zero = "$&before_zero_time"
set after_zero = "$&after_zero_time"
set search = "$&search_time"

* run four cycles
tran 20p $stop
let vsup = v(vdd)[0]
let vhalf = vsup/2
print vsup

* strobe to Q for a stored 1 (cycle 1) and a stored 0 (cycle 2)
meas tran t_sae_one when v(sae)=$&vhalf rise=2
meas tran t_q_one when v(q)=$&vhalf rise=1 td=$one
meas tran t_sae_zero when v(sae)=$&vhalf rise=3
meas tran t_q_zero when v(q)=$&vhalf fall=1 td=$zero

* inputs just before each strobe and once the latch has decided
meas tran rbl_one_before find v(rbl) at=$before_one
meas tran cref_one_before find v(cref) at=$before_one
meas tran rbl_one_after find v(rbl) at=$after_one
meas tran cref_one_after find v(cref) at=$after_one
meas tran rbl_zero_before find v(rbl) at=$before_zero
meas tran cref_zero_before find v(cref) at=$before_zero
meas tran rbl_zero_after find v(rbl) at=$after_zero
meas tran cref_zero_after find v(cref) at=$after_zero

* search the decision threshold in cycle 3, after a 0 and after a 1
* Each step is a fresh transient, so the loop keeps its state in shell variables; the post script
* takes the threshold from the printed steps.
set vhalf = $&vhalf
foreach previous 0.03 -0.03
  alterparam d_prev = $previous
  set low = -0.16
  set high = 0.16
  set step = 0
  while $step < 9
    let mid = ($low + $high)/2
    set mid = $&mid
    alterparam vd = $mid
    reset
    tran 20p $stop
    meas tran q_step find v(q) at=$search
    echo "offset_step: previous = $previous vd = $mid q = $&q_step"
    if q_step > $vhalf
      set low = $mid
    else
      set high = $mid
    end
    let next = $step + 1
    set step = $&next
  end
end
rusage everything
.endc
.end
