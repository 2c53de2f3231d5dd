* Reference tap multiplexer settling testbench
.include ../timing.spice

* ramp the supply from 0 V for the power-up case
vdd vdd 0 pwl(0 0 10n 0 20n {vdd})

* change the one-hot code every microsecond: power-up at K_PIN, full scale 0 and 15,
* one step at the slowest tap (code 2) and at K_PIN, then a clocked read at K_PIN
vselect0 select0 0 pwl(0.0n 0 1000.0n 0 1000.1n {vdd} 2000.0n {vdd} 2000.1n 0 3000.0n 0 3000.1n {vdd} 4000.0n {vdd} 4000.1n 0)
rselect0 select0 s0 {r_pin}
vselect1 select1 0 pwl(0.0n 0 4000.0n 0 4000.1n {vdd} 5000.0n {vdd} 5000.1n 0 6000.0n 0 6000.1n {vdd} 7000.0n {vdd} 7000.1n 0)
rselect1 select1 s1 {r_pin}
vselect2 select2 0 pwl(0.0n 0 5000.0n 0 5000.1n {vdd} 6000.0n {vdd} 6000.1n 0)
rselect2 select2 s2 {r_pin}
vselect3 select3 0 pwl(0.0n 0)
rselect3 select3 s3 {r_pin}
vselect4 select4 0 pwl(0.0n 0)
rselect4 select4 s4 {r_pin}
vselect5 select5 0 pwl(0.0n 0)
rselect5 select5 s5 {r_pin}
vselect6 select6 0 pwl(0.0n 0)
rselect6 select6 s6 {r_pin}
vselect7 select7 0 pwl(0.0n 0)
rselect7 select7 s7 {r_pin}
vselect8 select8 0 pwl(0.0n 0)
rselect8 select8 s8 {r_pin}
vselect9 select9 0 pwl(0.0n 0)
rselect9 select9 s9 {r_pin}
vselect10 select10 0 pwl(0.0n 0)
rselect10 select10 s10 {r_pin}
vselect11 select11 0 pwl(0.0n 0)
rselect11 select11 s11 {r_pin}
vselect12 select12 0 pwl(0.0n 0 10.0n 0 20.0n {vdd} 1000.0n {vdd} 1000.1n 0 7000.0n 0 7000.1n {vdd} 8000.0n {vdd} 8000.1n 0 9000.0n 0 9000.1n {vdd})
rselect12 select12 s12 {r_pin}
vselect13 select13 0 pwl(0.0n 0 8000.0n 0 8000.1n {vdd} 9000.0n {vdd} 9000.1n 0)
rselect13 select13 s13 {r_pin}
vselect14 select14 0 pwl(0.0n 0)
rselect14 select14 s14 {r_pin}
vselect15 select15 0 pwl(0.0n 0 2000.0n 0 2000.1n {vdd} 3000.0n {vdd} 3000.1n 0)
rselect15 select15 s15 {r_pin}

xladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 ref_ladder
xmux s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vref vdd 0 tap_mux

* clock PRE and the sense kick from 10 us, as in a read cycle: PRE falls at the cycle start,
* SAE rises 2.5 ns later and falls 1 ns after PRE rises, so C_REF reconnects still kicked
vpre pre 0 pulse({vdd} 0 10u {t_edge} {t_edge} 5n {t_cycle})
vprebar prebar 0 pulse(0 {vdd} 10u {t_edge} {t_edge} 5n {t_cycle})
vkick kick 0 pulse({vdd} 0 10.0025u {t_edge} {t_edge} 3.5n {t_cycle})

* load VREF with sixteen samplers: low-Vt gate, 20 fF C_REF, and 2 fF of sense input
* coupling, 3.6 fC of kick a column, the top of the 1 to 4 fC expected
.subckt sampler VREF CREF PRE PREbar KICK VDD VSS
XpassN VREF PRE CREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XpassP VREF PREbar CREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold CREF VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Ckick CREF KICK 2f
.ends
xsampler0 vref cref0 pre prebar kick vdd 0 sampler
xsampler1 vref cref1 pre prebar kick vdd 0 sampler
xsampler2 vref cref2 pre prebar kick vdd 0 sampler
xsampler3 vref cref3 pre prebar kick vdd 0 sampler
xsampler4 vref cref4 pre prebar kick vdd 0 sampler
xsampler5 vref cref5 pre prebar kick vdd 0 sampler
xsampler6 vref cref6 pre prebar kick vdd 0 sampler
xsampler7 vref cref7 pre prebar kick vdd 0 sampler
xsampler8 vref cref8 pre prebar kick vdd 0 sampler
xsampler9 vref cref9 pre prebar kick vdd 0 sampler
xsampler10 vref cref10 pre prebar kick vdd 0 sampler
xsampler11 vref cref11 pre prebar kick vdd 0 sampler
xsampler12 vref cref12 pre prebar kick vdd 0 sampler
xsampler13 vref cref13 pre prebar kick vdd 0 sampler
xsampler14 vref cref14 pre prebar kick vdd 0 sampler
xsampler15 vref cref15 pre prebar kick vdd 0 sampler

.control
save vref vdd
tran 0.5n 10.4u 0 1n

* settle within 0.0075 VDD of each code's end value
let supply = v(vdd)[length(v(vdd))-1]
let band = 0.0075*supply

* code none to 12
meas tran final_power find v(vref) at=0.9990u
let edge_power = final_power - band
meas tran crossed_power when v(vref)=edge_power cross=last from=0.0100u to=1.0000u
let t_power_ns = (crossed_power - 1.0000e-08)*1e9

* code 0 to 15
meas tran final_full_up find v(vref) at=2.9990u
let edge_full_up = final_full_up - band
meas tran crossed_full_up when v(vref)=edge_full_up cross=last from=2.0000u to=3.0000u
let t_full_up_ns = (crossed_full_up - 2.0000e-06)*1e9

* code 15 to 0
meas tran final_full_down find v(vref) at=3.9990u
let edge_full_down = final_full_down + band
meas tran crossed_full_down when v(vref)=edge_full_down cross=last from=3.0000u to=4.0000u
let t_full_down_ns = (crossed_full_down - 3.0000e-06)*1e9

* code 1 to 2
meas tran final_step_up_slow find v(vref) at=5.9990u
let edge_step_up_slow = final_step_up_slow - band
meas tran crossed_step_up_slow when v(vref)=edge_step_up_slow cross=last from=5.0000u to=6.0000u
let t_step_up_slow_ns = (crossed_step_up_slow - 5.0000e-06)*1e9

* code 2 to 1
meas tran final_step_down_slow find v(vref) at=6.9990u
let edge_step_down_slow = final_step_down_slow + band
meas tran crossed_step_down_slow when v(vref)=edge_step_down_slow cross=last from=6.0000u to=7.0000u
let t_step_down_slow_ns = (crossed_step_down_slow - 6.0000e-06)*1e9

* code 12 to 13
meas tran final_step_up_pin find v(vref) at=8.9990u
let edge_step_up_pin = final_step_up_pin - band
meas tran crossed_step_up_pin when v(vref)=edge_step_up_pin cross=last from=8.0000u to=9.0000u
let t_step_up_pin_ns = (crossed_step_up_pin - 8.0000e-06)*1e9

* code 13 to 12
meas tran final_step_down_pin find v(vref) at=9.9990u
let edge_step_down_pin = final_step_down_pin + band
meas tran crossed_step_down_pin when v(vref)=edge_step_down_pin cross=last from=9.0000u to=10.0000u
let t_step_down_pin_ns = (crossed_step_down_pin - 9.0000e-06)*1e9

* take the worst of each kind
let t_vref_power_ns = t_power_ns
let t_vref_full_ns = t_full_up_ns
if t_full_down_ns > t_vref_full_ns
  let t_vref_full_ns = t_full_down_ns
end
let t_vref_step_ns = t_step_up_slow_ns
foreach other t_step_down_slow_ns t_step_up_pin_ns t_step_down_pin_ns
  if $other > t_vref_step_ns
    let t_vref_step_ns = $other
  end
end
print t_power_ns t_full_up_ns t_full_down_ns t_step_up_slow_ns t_step_down_slow_ns t_step_up_pin_ns t_step_down_pin_ns
print t_vref_power_ns t_vref_full_ns t_vref_step_ns

* compare VREF over the last clocked cycles, and at the last PRE fall, with its settled value
meas tran ripple_high max v(vref) from=10.3u to=10.4u
meas tran ripple_low min v(vref) from=10.3u to=10.4u
meas tran sampled find v(vref) at=10.39u
let vref_ripple_mv = 1e3*(ripple_high - final_step_down_pin)
if final_step_down_pin - ripple_low > ripple_high - final_step_down_pin
  let vref_ripple_mv = 1e3*(final_step_down_pin - ripple_low)
end
let vref_sample_error_mv = 1e3*abs(sampled - final_step_down_pin)
let band_mv = 1e3*band
print vref_ripple_mv vref_sample_error_mv band_mv
rusage everything
.endc
.end
