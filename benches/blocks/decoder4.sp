* Decoder one-hot check over every code
.include ../timing.spice

vdd vdd 0 {vdd}

* pins: code k from 10k ns, enable high from 10k+2 to 10k+7 ns
ven en_pin 0 pulse(0 {vdd} 2n {t_edge} {t_edge} 4.9n 10n)
va0 a0_pin 0 pulse(0 {vdd} 10.45n {t_edge} {t_edge} 9.9n 20n)
va1 a1_pin 0 pulse(0 {vdd} 20.45n {t_edge} {t_edge} 19.9n 40n)
va2 a2_pin 0 pulse(0 {vdd} 40.45n {t_edge} {t_edge} 39.9n 80n)
va3 a3_pin 0 pulse(0 {vdd} 80.45n {t_edge} {t_edge} 79.9n 160n)
ren en_pin en {r_pin}
ra0 a0_pin a0 {r_pin}
ra1 a1_pin a1 {r_pin}
ra2 a2_pin a2 {r_pin}
ra3 a3_pin a3 {r_pin}

* device under test, each output driving a write wordline driver
xdut en a0 a1 a2 a3 y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 vdd 0 decoder4
xw0 y0 w0 vdd 0 wwl_driver
xw1 y1 w1 vdd 0 wwl_driver
xw2 y2 w2 vdd 0 wwl_driver
xw3 y3 w3 vdd 0 wwl_driver
xw4 y4 w4 vdd 0 wwl_driver
xw5 y5 w5 vdd 0 wwl_driver
xw6 y6 w6 vdd 0 wwl_driver
xw7 y7 w7 vdd 0 wwl_driver
xw8 y8 w8 vdd 0 wwl_driver
xw9 y9 w9 vdd 0 wwl_driver
xw10 y10 w10 vdd 0 wwl_driver
xw11 y11 w11 vdd 0 wwl_driver
xw12 y12 w12 vdd 0 wwl_driver
xw13 y13 w13 vdd 0 wwl_driver
xw14 y14 w14 vdd 0 wwl_driver
xw15 y15 w15 vdd 0 wwl_driver

.control
tran 20p 160n
let supply = v(vdd)[0]
let errors = 0
let worst_off = 0
let weakest_on = supply

* check every output in every code window
let k = 0
while k < 16
  let tstart = k * 10n + 0.1n
  let tstop = k * 10n + 10n
  let thigh = k * 10n + 3n
  let tlow = k * 10n + 7n
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if k = $j
      meas tran level min v(y$j) from=$&thigh to=$&tlow
      if level < weakest_on
        let weakest_on = level
      end
      if level < 0.9 * supply
        let errors = errors + 1
      end
    else
      meas tran level max v(y$j) from=$&tstart to=$&tstop
      if level > worst_off
        let worst_off = level
      end
      if level > 0.1 * supply
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end

* enable to selected output, code 5
meas tran en_y trig v(en_pin) val=$&supply/2 rise=6 targ v(y5) val=$&supply/2 rise=1
let t_en_y_ns = en_y * 1e9
let worst_off_mv = worst_off * 1000
let weakest_on_v = weakest_on
echo "errors = $&errors"
echo "worst_off_mv = $&worst_off_mv"
echo "weakest_on_v = $&weakest_on_v"
echo "t_en_y_ns = $&t_en_y_ns"
rusage everything
.endc
.end
