supply_current: alternating write and read, controller excluded
* -----------------------------------------------------------------------------
* supply_current.sp  Macro supply current, alternating write and read
* -----------------------------------------------------------------------------
* The controller and the bench's drivers run on their own supplies, so the
* current of Vdd is the macro's alone. Averaged over four write and read
* pairs after reset.

.param vdd=1.8 mode=0
.include stimulus/supply_current.spice
.include macro_harness.spice

* A 200 ps print step caps ngspice's own step. At tt it read 0.34024 mA
* against 0.33842 mA with 20 ps, 0.54% high, in 94 s against 290 s. A 1 ns
* step read 1.1% high.
.save v(clk) i(Vdd)
.tran 200p {tstop}

.meas tran supply_avg avg i(Vdd) from={4*per} to={12*per}
.meas tran current_ma param='-supply_avg*1000'
.end
