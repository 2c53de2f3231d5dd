* Read level: loop gain of the regulated sink, and power-up
.include ../timing.spice

* The loop is opened at the sense port: 1 kH carries the DC level from the rail to VFB, and
* 1 F injects the test signal there. The loop gain is -v(vrl)/v(vfb); the amplifier's input
* is a gate, so the break loads nothing. An ideal current into the rail stands for the
* selected row, from none to 400 uA (sixteen cells at 25 uA).
.param iload=0
vdl vdl 0 {vdd}
xdut vrl vfb vdl 0 read_level
iload vdl vrl {iload}
lbrk vrl vfb 1k
cinj vfb inj 1
vinj inj 0 dc 0 ac 1

* power-up: a second copy, its supply ramping from 0 in 100 ns, sense port on its rail
vpu vpu 0 pwl(0 0 100n {vdd})
xpu vrlp vrlp vpu 0 read_level

.control
* sweep the load from none to the full read current; the margin is least near 50 to 100 uA
foreach load 0 25u 50u 75u 100u 150u 200u 300u 400u
  alterparam iload=$load
  reset
  ac dec 40 1k 100g
  wrdata loop_{$load}.txt v(vrl) v(vfb)
end
alterparam iload=0
reset
tran 1n 4u
wrdata start.txt v(vrlp) v(vpu)
rusage everything
.endc
.end
