read_access: clock to valid data, bitline split and decode margin
* -----------------------------------------------------------------------------
* read_access.sp  Access, split and decode margin on the whole macro
* -----------------------------------------------------------------------------
* Words 1 and 31 differ in every row bit and sit in the drawn column of each
* slice. Writes of 0x00 and 0xFF, a write of word 30 between them to switch
* the column select, then reads of 1, 31 and 1, so that the last two reads
* change every dout bit. The whole macro runs, so sae, pre_n, sel and wd_en
* carry their real loads.

.param vdd=1.8 mode=0
.include stimulus/read_access.spice
.include macro_harness.spice

.save v(xdut.xtiming.arrived) v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(xdut.sae) v(xdut.wl_en) v(xdut.sel) v(xdut.sel_n) v(xdut.xdecode.pa0)
+ v(xdut.xdecode.pa1) v(xdut.xdecode.pa2) v(xdut.xdecode.pa3) v(xdut.xdecode.pb0)
+ v(xdut.xdecode.pb1) v(xdut.xdecode.pb2) v(xdut.xdecode.pb3) v(xdut.dl0) v(xdut.dlb0) v(xdut.dl1)
+ v(xdut.dlb1) v(xdut.dl2) v(xdut.dlb2) v(xdut.dl3) v(xdut.dlb3) v(xdut.dl4) v(xdut.dlb4)
+ v(xdut.dl5) v(xdut.dlb5) v(xdut.dl6) v(xdut.dlb6) v(xdut.dl7) v(xdut.dlb7) v(xdut.pre_n)
+ v(xdut.wl0) v(xdut.wl15)

* The print step caps ngspice's own step, so a coarse one keeps the idle
* phases cheap. The pace sources in the stimulus force fine steps where
* edges are measured: the first fifth of every access, for the decode
* margin, and the two counted reads on to 0.4 of the period. Against a 10 ps
* reference at ss_cold, -40 C, with the slice extracted, access, split and
* decode margin read 0.32, 0.06 and 0.44% high at 1.71 V, and 0.22% high,
* 0.14% low and 0.26% high at 1.45 V. The fast run took 2230 time points and
* 110 s against 12693 and 561 s.
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
rusage all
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
let wl_en = v(xdut.wl_en)
let pre_n = v(xdut.pre_n)
let wl0 = v(xdut.wl0)
let wl15 = v(xdut.wl15)
let replica = v(xdut.xtiming.arrived)
let sel = v(xdut.sel)
let sel_n = v(xdut.sel_n)
let pa0 = v(xdut.xdecode.pa0)
let pa1 = v(xdut.xdecode.pa1)
let pa2 = v(xdut.xdecode.pa2)
let pa3 = v(xdut.xdecode.pa3)
let pb0 = v(xdut.xdecode.pb0)
let pb1 = v(xdut.xdecode.pb1)
let pb2 = v(xdut.xdecode.pb2)
let pb3 = v(xdut.xdecode.pb3)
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
wrdata waves.txt vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 sae wl_en pre_n replica sel sel_n
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dl4 dlb4 dl5 dlb5 dl6 dlb6 dl7
+ dlb7 wl0 wl15
.endc
.end
