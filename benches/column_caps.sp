* column_caps: read bitline and reference capacitance of the column
* With PRE low both sense inputs float; the same charge is taken from RBL and then from CREF, and
* each capacitance is that charge over the step it makes, less the drift over as long a time before.

* supply and pins: every row idle at VDD, WBL low, PRE high for 5 ns then low, SAE low, VREF at tap 13
vdd vdd 0 {vdd}
vwbl wbl 0 0
vpre pre 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vsae sae 0 0
vvref vref 0 {0.89*vdd}

* column under test
xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wbl pre sae vref q vdd vdd 0 column

* charge probes: 1 fC (1 uA for 1 ns) from RBL at 20 ns, then from CREF at 40 ns
irbl xdut.rbl 0 pulse(0 1u 20n 10p 10p 990p 1)
icref xdut.cref 0 pulse(0 1u 40n 10p 10p 990p 1)

.control
tran 10p 50n
let q_probe = 1e-6 * 1e-9

* each input just before, at and after its probe
meas tran rbl_before find v(xdut.rbl) at=15n
meas tran rbl_start find v(xdut.rbl) at=20n
meas tran rbl_after find v(xdut.rbl) at=25n
meas tran cref_before find v(xdut.cref) at=35n
meas tran cref_start find v(xdut.cref) at=40n
meas tran cref_after find v(xdut.cref) at=45n

* step less the drift of an equal time before it
let rbl_step = (rbl_start - rbl_after) - (rbl_before - rbl_start)
let cref_step = (cref_start - cref_after) - (cref_before - cref_start)
let c_rbl_ff = 1e15 * q_probe / rbl_step
let c_cref_ff = 1e15 * q_probe / cref_step
let cref_ratio = c_cref_ff / c_rbl_ff
let rbl_drift_mv = 1000 * (rbl_before - rbl_start)
let cref_drift_mv = 1000 * (cref_before - cref_start)
print c_rbl_ff c_cref_ff cref_ratio rbl_drift_mv cref_drift_mv
rusage everything
.endc

.end
