* two reads of two columns
.meas tran rd0_c0_want1 find v(q0) at=9.5e-09
.meas tran rd0_c1_want0 find v(q1) at=9.5e-09
.meas tran rd1_c0_want0 find v(q0) at=1.95e-08
.meas tran rd1_c1_want1 find v(q1) at=1.95e-08
