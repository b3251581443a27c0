function_full: all 32 words, checkerboard and inverse
* -----------------------------------------------------------------------------
* function_full.sp  All words, checkerboard and inverse
* -----------------------------------------------------------------------------

.param vdd=1.8 mode=0
.include stimulus/function_full.spice
.include macro_harness.spice

.save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.wl_en) v(xdut.pre_n)
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
rusage all
let wl_en = v(xdut.wl_en)
let pre_n = v(xdut.pre_n)
wrdata waves.txt v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ wl_en pre_n
.endc
.end
