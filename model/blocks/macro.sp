model macro: one counted read of the whole macro
* -----------------------------------------------------------------------------
* macro.sp  Whole-macro read that the model is judged against
* -----------------------------------------------------------------------------
* The falling read of read_access alone, word 1 read straight after word 31,
* so that every dout bit falls and every row bit changes. It is the slower
* direction at ss_cold, -40 C, in both modes (read_access on the extracted
* slice gave 3.113 ns falling and 2.982 ns rising at 1.71 V, 6.358 and
* 6.194 ns at 1.45 V). The harness, controller and loads are read_access's,
* so sae, pre_n, sel and wd_en carry their real loads. At those two points
* this deck's access came within 0.1% of read_access's falling read (model
* bench, extracted slice).

.param vdd=1.8 mode=0
.include ../../bench/stimulus/model_read.spice
.include ../../bench/macro_harness.spice

.save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.sae) v(xdut.dl0) v(xdut.dlb0) v(xdut.dl1) v(xdut.dlb1) v(xdut.dl2) v(xdut.dlb2)
+ v(xdut.dl3) v(xdut.dlb3) v(xdut.dl4) v(xdut.dlb4) v(xdut.dl5) v(xdut.dlb5) v(xdut.dl6)
+ v(xdut.dlb6) v(xdut.dl7) v(xdut.dlb7)

* As in read_access, the coarse print step keeps the idle phases cheap, and
* the pace sources in the stimulus force the same fine steps over the
* counted read, to 0.4 of the period, where dout and the split are measured.
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
rusage time space
let vdd = v(vdd)
let clk = v(clk)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
let sae = v(xdut.sae)
let dl0 = v(xdut.dl0)
let dlb0 = v(xdut.dlb0)
let dl1 = v(xdut.dl1)
let dlb1 = v(xdut.dlb1)
let dl2 = v(xdut.dl2)
let dlb2 = v(xdut.dlb2)
let dl3 = v(xdut.dl3)
let dlb3 = v(xdut.dlb3)
let dl4 = v(xdut.dl4)
let dlb4 = v(xdut.dlb4)
let dl5 = v(xdut.dl5)
let dlb5 = v(xdut.dlb5)
let dl6 = v(xdut.dl6)
let dlb6 = v(xdut.dlb6)
let dl7 = v(xdut.dl7)
let dlb7 = v(xdut.dlb7)
wrdata waves.txt vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 sae
+ dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dl4 dlb4 dl5 dlb5 dl6 dlb6 dl7 dlb7
.endc
.end
