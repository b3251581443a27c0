write_trip: bitline level that flips a bitcell holding 1
* -----------------------------------------------------------------------------
* write_trip.sp  Write trip testbench
* -----------------------------------------------------------------------------

.param vdd=1.8 mode=0

* A 2 us ramp with 0.2 ns steps reads within 5 mV of the DC fold. Coarser steps
* jump over the flip and read up to 25 mV low.
.param ramp=2u

.include circuit/bitcell.spice

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* wordline and complement bitline held at vdd
Vword       word_source   0   {vdd}
Rword       word_source   wl  200
Vcomplement blb_source    0   {vdd}
Rcomplement blb_source    blb 1k

* bitline pulled down through a write path impedance
Vbit   bit_source 0 pwl(0 {vdd} 5n {vdd} {5n + ramp} 0)
Rbit   bit_source bl 1k

* bitline wire, about 30 fF
Cbit   bl  0 30f
Cbitb  blb 0 30f

Xcell bl blb wl vdd vss bitcell

* start from a stored 1 on the bl side
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
save v(bl) v(xcell.q) v(vdd)
tran 0.2n 2030n 0 0.2n
let top = v(vdd)[0]
let half = top / 2
meas tran held find v(xcell.q) at=4n > /dev/null
meas tran final find v(xcell.q) at=2025n > /dev/null

* Measure the flip only after both checks, because a failed measure keeps its old value.
if held < 0.9 * top
  echo "write_trip: cell did not start from a stored 1"
  quit 1
end
if final > half
  echo "write_trip: cell never flipped"
  quit 1
end
meas tran flip when v(xcell.q)=$&half fall=1 > /dev/null
meas tran trip find v(bl) at=$&flip > /dev/null
let trip_mv = 1000 * trip
echo "trip_mv = $&trip_mv"
.endc

.end
