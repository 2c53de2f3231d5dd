* read_ones test case: two reads of two columns
.meas tran rd1_c0_want1 find v(q0) at=20n
.meas tran rd1_c1_want1 find v(q1) at=20n
.meas tran rd2_c0_want1 find v(q0) at=30n
.meas tran rd2_c1_want1 find v(q1) at=30n
.meas tran rd1_vrl find v(xdut.xcore.vrl) at=15n
.meas tran rd1_c0_rbl find v(xdut.xcore.xarray.xcol0.rbl) at=15n
.meas tran rd1_c0_cref find v(xdut.xcore.xarray.xcol0.cref) at=15n
.meas tran rd1_c1_rbl find v(xdut.xcore.xarray.xcol1.rbl) at=15n
.meas tran rd1_c1_cref find v(xdut.xcore.xarray.xcol1.cref) at=15n
.meas tran rd2_vrl find v(xdut.xcore.vrl) at=25n
.meas tran rd2_c0_rbl find v(xdut.xcore.xarray.xcol0.rbl) at=25n
.meas tran rd2_c0_cref find v(xdut.xcore.xarray.xcol0.cref) at=25n
.meas tran rd2_c1_rbl find v(xdut.xcore.xarray.xcol1.rbl) at=25n
.meas tran rd2_c1_cref find v(xdut.xcore.xarray.xcol1.cref) at=25n
.end
