* Reference ladder testbench

vdd vdd 0 dc {vdd} ac 1

xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 ref_ladder

.control
op

* total and unit resistance from the supply current
let i_ladder = abs(i(vdd))
let r_total_kohm = v(vdd)/i_ladder/1e3
let r_unit_ohm = r_total_kohm*10
let i_ladder_ua = i_ladder*1e6
print r_total_kohm r_unit_ohm i_ladder_ua

* compare every tap with (0.50 + 0.03 k) VDD, error in percent of one step
let tap_error_max_pct = 0
let k = 0
foreach tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
  let error = abs(v($tap)/v(vdd) - 0.5 - 0.03*k)/0.03*100
  if error > tap_error_max_pct
    let tap_error_max_pct = error
  end
  let k = k + 1
end
print tap_error_max_pct

* check that the poly units make thermal noise at the mid tap
* expect sqrt(4kTR) of its 0.71 x 0.29 R_total source resistance, 27.1 nV/rtHz at 27 C and 215.7 kOhm
noise v(t7) vdd dec 1 1k 10k
setplot noise1
let t7_noise_nv = onoise_spectrum[0]*1e9
print t7_noise_nv
rusage everything
.endc
.end
