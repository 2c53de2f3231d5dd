* Reference taps testbench

vdd vdd 0 {vdd}

* drive the one-hot selects from pins through their source impedance
vselect0 select0 0 dc 0
rselect0 select0 s0 200
vselect1 select1 0 dc 0
rselect1 select1 s1 200
vselect2 select2 0 dc 0
rselect2 select2 s2 200
vselect3 select3 0 dc 0
rselect3 select3 s3 200
vselect4 select4 0 dc 0
rselect4 select4 s4 200
vselect5 select5 0 dc 0
rselect5 select5 s5 200
vselect6 select6 0 dc 0
rselect6 select6 s6 200
vselect7 select7 0 dc 0
rselect7 select7 s7 200
vselect8 select8 0 dc 0
rselect8 select8 s8 200
vselect9 select9 0 dc 0
rselect9 select9 s9 200
vselect10 select10 0 dc 0
rselect10 select10 s10 200
vselect11 select11 0 dc 0
rselect11 select11 s11 200
vselect12 select12 0 dc 0
rselect12 select12 s12 200
vselect13 select13 0 dc 0
rselect13 select13 s13 200
vselect14 select14 0 dc 0
rselect14 select14 s14 200
vselect15 select15 0 dc 0
rselect15 select15 s15 200

xladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 ref_ladder
xmux s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vref vdd 0 tap_mux

.control
op
let supply = v(vdd)
set supply_volts = "$&supply"
print vdd

* step the one-hot code and settle VREF at each
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach other 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vselect$other dc = 0
  end
  alter vselect$code dc = $supply_volts
  op
  let vref_$code = v(vref)
  print vref_$code
end
rusage everything
.endc
.end
