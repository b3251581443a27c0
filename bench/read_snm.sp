read_snm: read butterfly of two open-loop bitcell halves
* -----------------------------------------------------------------------------
* read_snm.sp  Read static noise margin testbench
* -----------------------------------------------------------------------------

.param vdd=1.8 mode=0

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* wordline and bitlines held at vdd
Vword     word_source  0        {vdd}
Rword     word_source  wl       200
Vbitleft  left_source  0        {vdd}
Rbitleft  left_source  bl_left  100
Vbitright right_source 0        {vdd}
Rbitright right_source bl_right 100

* storage-node drive shared by both halves
Vsweep sweep 0 0
Rsweep sweep in 100

* each half draws its own mismatch
Xleft  bl_left  wl qleft  in vdd vss bitcell_half
Xright bl_right wl qright in vdd vss bitcell_half

.control
op
let top = v(vdd)
let step = top / 1000
let stop = top + step / 2
dc Vsweep 0 $&stop $&step
set wr_singlescale
set wr_vecnames
wrdata butterfly.dat v(in) v(qleft) v(qright) v(vdd)
.endc

.end
