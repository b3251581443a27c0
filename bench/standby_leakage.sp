standby_leakage: macro idle, clock stopped, precharge on
* -----------------------------------------------------------------------------
* standby_leakage.sp  Standby current of the array and periphery
* -----------------------------------------------------------------------------
* After reset the clock stops low, so precharge holds every bitline at vdd.
* The figure is the whole current of Vdd, so it bounds the array's alone.

.param vdd=1.8 mode=0
.include stimulus/standby_leakage.spice
.include macro_harness.spice

.save v(clk) i(Vdd)
.tran 50p {tstop}

.meas tran standby_avg avg i(Vdd) from={5.5*per} to={tstop}
.meas tran leakage_ua param='-standby_avg*1e6'
.end
