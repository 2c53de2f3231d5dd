* Sense amplifier bench
.include ../timing.spice

* stimulus levels
.param vref_level = {0.86*vdd}
.param d_in = 0.03
.param vd = 0
.param d_prev = 0.03

* read cycle edges
* SAE falls as PRE rises; the pin timing leaves SAE's falling edge to the user.
.param t_pre_fall = 1n
.param t_sae = {t_pre_fall + t_pre_re + t_re_sae}
.param t_sae_high = {t_latch + t_re_pre}
.param t_level = 7n

* supply
vdd vdd 0 {vdd}

* PRE and SAE pins
vpre pre_pin 0 pulse({vdd} 0 {t_pre_fall} {t_edge} {t_edge} {t_sae - t_pre_fall + t_sae_high - t_edge} {t_cycle})
rpre pre_pin pre {r_pin}
vsae sae_pin 0 pulse(0 {vdd} {t_sae} {t_edge} {t_edge} {t_sae_high - t_edge} {t_cycle})
rsae sae_pin sae {r_pin}

* input levels: cycle 0 sets Q = 0, cycle 1 a stored 1, cycle 2 a stored 0 (or 1 for the second
* bisection), cycle 3 the bisection step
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

* block under test and its load
xdut sae rbl cref q vdd 0 sense_amp
cq q 0 {c_q}

.control
* Strobes rise at 3.5 ns in each 10 ns cycle and last 2.5 ns; the times below follow them.
tran 5p 40n
let vsup = v(vdd)[0]
let vhalf = vsup/2

* measure t_SA for a stored 1 (cycle 1) and a stored 0 (cycle 2)
meas tran t_sae1 when v(sae)=$&vhalf rise=2
meas tran t_q1 when v(q)=$&vhalf rise=1 td=10n
meas tran t_sae2 when v(sae)=$&vhalf rise=3
meas tran t_q2 when v(q)=$&vhalf fall=1 td=20n
let t_sa_one_ns = (t_q1 - t_sae1)*1e9
let t_sa_zero_ns = (t_q2 - t_sae2)*1e9
let t_sa_ns = max(t_sa_one_ns, t_sa_zero_ns)

* measure differential kickback over each strobe
meas tran r1_before find v(rbl) at=13.4n
meas tran c1_before find v(cref) at=13.4n
meas tran r1_after find v(rbl) at=15.9n
meas tran c1_after find v(cref) at=15.9n
meas tran r2_before find v(rbl) at=23.4n
meas tran c2_before find v(cref) at=23.4n
meas tran r2_after find v(rbl) at=25.9n
meas tran c2_after find v(cref) at=25.9n
let d1_before = r1_before - c1_before
let d1_after = r1_after - c1_after
let d2_before = r2_before - c2_before
let d2_after = r2_after - c2_after
let kick_one_mv = (d1_after - d1_before)*1000
let kick_zero_mv = (d2_after - d2_before)*1000
let kick_mv = max(abs(kick_one_mv), abs(kick_zero_mv))
let kick_common_mv = (c1_after - c1_before)*1000
print t_sa_one_ns t_sa_zero_ns t_sa_ns kick_one_mv kick_zero_mv kick_mv kick_common_mv

* bisect the input offset in cycle 3, after a 0 and after a 1
* Loop state lives in shell variables, because each tran opens a new plot.
set vhalf = $&vhalf
foreach previous 0.03 -0.03
  alterparam d_prev = $previous
  set low = -0.08
  set high = 0.08
  set step = 0
  while $step < 8
    let mid = ($low + $high)/2
    set mid = $&mid
    alterparam vd = $mid
    reset
    tran 5p 40n
    meas tran q3 find v(q) at=35.9n
    if q3 > $vhalf
      set low = $mid
    else
      set high = $mid
    end
    let next = $step + 1
    set step = $&next
  end
  if $low < -0.0799
    echo offset bisection not bracketed after $previous
  else
    if $high > 0.0799
      echo offset bisection not bracketed after $previous
    else
      let threshold = ($low + $high)/2*1000
      if $previous > 0
        set after_zero = $&threshold
      else
        set after_one = $&threshold
      end
    end
  end
end

* report the worse threshold, signed as RBL - CREF
let offset_after_zero_mv = $after_zero
let offset_after_one_mv = $after_one
let offset_mv = offset_after_zero_mv
if abs(offset_after_one_mv) > abs(offset_after_zero_mv)
  let offset_mv = offset_after_one_mv
end
let hysteresis_mv = offset_after_zero_mv - offset_after_one_mv
print offset_after_zero_mv offset_after_one_mv offset_mv hysteresis_mv
.endc
.end
