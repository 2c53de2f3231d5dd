* three access measures
meas tran acc1_c0 trig v(rwl0) val=1 fall=1 targ v(q0) val=0.9 cross=1
meas tran acc1_c1 trig v(rwl0) val=1 fall=1 targ v(q1) val=0.9 cross=1
.meas tran acc2_c0 trig v(rwl15) val=1 fall=1 targ v(q0) val=0.9 cross=1
