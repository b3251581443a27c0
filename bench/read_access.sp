read_access: clock to valid data, bitline split and decode margin
* -----------------------------------------------------------------------------
* read_access.sp  Access, split and decode margin on the whole macro
* -----------------------------------------------------------------------------
* Words 1 and 30 differ in every address bit. Writes of 0x00 and 0xFF, then
* reads of 1, 30 and 1, so that the last two reads change every dout bit.
* The whole macro runs, so sae, pre_n, sel and wd_en carry their real loads.

.param vdd=1.8 mode=0
.include stimulus/read_access.spice
.include macro_harness.spice

.save v(xdut.xtiming.arrived) v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(xdut.sae) v(xdut.wl_en) v(xdut.sel) v(xdut.sel_n) v(xdut.xdecode.pa0) v(xdut.xdecode.pa1)
+ v(xdut.xdecode.pa2) v(xdut.xdecode.pa3) v(xdut.xdecode.pb0) v(xdut.xdecode.pb1) v(xdut.xdecode.pb2) v(xdut.xdecode.pb3) v(xdut.xslice0.xcolumn.bl) v(xdut.xslice0.xcolumn.blb)
+ v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb) v(xdut.xslice1.xcolumn.bl) v(xdut.xslice1.xcolumn.blb) v(xdut.xcolumn1.bl) v(xdut.xcolumn1.blb) v(xdut.xslice2.xcolumn.bl) v(xdut.xslice2.xcolumn.blb)
+ v(xdut.xcolumn2.bl) v(xdut.xcolumn2.blb) v(xdut.xslice3.xcolumn.bl) v(xdut.xslice3.xcolumn.blb) v(xdut.xcolumn3.bl) v(xdut.xcolumn3.blb) v(xdut.xslice4.xcolumn.bl) v(xdut.xslice4.xcolumn.blb)
+ v(xdut.xcolumn4.bl) v(xdut.xcolumn4.blb) v(xdut.xslice5.xcolumn.bl) v(xdut.xslice5.xcolumn.blb) v(xdut.xcolumn5.bl) v(xdut.xcolumn5.blb) v(xdut.xslice6.xcolumn.bl) v(xdut.xslice6.xcolumn.blb)
+ v(xdut.xcolumn6.bl) v(xdut.xcolumn6.blb) v(xdut.xslice7.xcolumn.bl) v(xdut.xslice7.xcolumn.blb) v(xdut.xcolumn7.bl) v(xdut.xcolumn7.blb)
.tran 50p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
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
let bl0c0 = v(xdut.xslice0.xcolumn.bl)
let blb0c0 = v(xdut.xslice0.xcolumn.blb)
let bl0c1 = v(xdut.xcolumn0.bl)
let blb0c1 = v(xdut.xcolumn0.blb)
let bl1c0 = v(xdut.xslice1.xcolumn.bl)
let blb1c0 = v(xdut.xslice1.xcolumn.blb)
let bl1c1 = v(xdut.xcolumn1.bl)
let blb1c1 = v(xdut.xcolumn1.blb)
let bl2c0 = v(xdut.xslice2.xcolumn.bl)
let blb2c0 = v(xdut.xslice2.xcolumn.blb)
let bl2c1 = v(xdut.xcolumn2.bl)
let blb2c1 = v(xdut.xcolumn2.blb)
let bl3c0 = v(xdut.xslice3.xcolumn.bl)
let blb3c0 = v(xdut.xslice3.xcolumn.blb)
let bl3c1 = v(xdut.xcolumn3.bl)
let blb3c1 = v(xdut.xcolumn3.blb)
let bl4c0 = v(xdut.xslice4.xcolumn.bl)
let blb4c0 = v(xdut.xslice4.xcolumn.blb)
let bl4c1 = v(xdut.xcolumn4.bl)
let blb4c1 = v(xdut.xcolumn4.blb)
let bl5c0 = v(xdut.xslice5.xcolumn.bl)
let blb5c0 = v(xdut.xslice5.xcolumn.blb)
let bl5c1 = v(xdut.xcolumn5.bl)
let blb5c1 = v(xdut.xcolumn5.blb)
let bl6c0 = v(xdut.xslice6.xcolumn.bl)
let blb6c0 = v(xdut.xslice6.xcolumn.blb)
let bl6c1 = v(xdut.xcolumn6.bl)
let blb6c1 = v(xdut.xcolumn6.blb)
let bl7c0 = v(xdut.xslice7.xcolumn.bl)
let blb7c0 = v(xdut.xslice7.xcolumn.blb)
let bl7c1 = v(xdut.xcolumn7.bl)
let blb7c1 = v(xdut.xcolumn7.blb)
wrdata waves.txt vdd clk replica dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ sae wl_en sel sel_n pa0 pa1 pa2 pa3 pb0 pb1
+ pb2 pb3 bl0c0 bl0c1 bl1c0 bl1c1 bl2c0 bl2c1 bl3c0 bl3c1
+ bl4c0 bl4c1 bl5c0 bl5c1 bl6c0 bl6c1 bl7c0 bl7c1 blb0c0 blb0c1
+ blb1c0 blb1c1 blb2c0 blb2c1 blb3c0 blb3c1 blb4c0 blb4c1 blb5c0 blb5c1
+ blb6c0 blb6c1 blb7c0 blb7c1
.endc
.end
