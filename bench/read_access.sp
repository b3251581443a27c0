read_access: clock to valid data, bitline split and decode margin
* -----------------------------------------------------------------------------
* read_access.sp  Access, split and decode margin on the whole macro
* -----------------------------------------------------------------------------
* Words 1 and 31 differ in every row bit and sit in the drawn column of each
* slice. Writes of 0x55 and 0xAA, a write of word 30 between them to switch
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
+ v(xdut.xslice0.bl) v(xdut.xslice0.blb) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb) v(xdut.xslice0.xsense_sense) v(xdut.xslice0.xsense_sense_b)
+ v(xdut.xslice0.xsense_iso) v(xdut.xslice0.xsense_tail_en) v(xdut.xslice1.bl) v(xdut.xslice1.blb) v(xdut.xcolumn1.bl) v(xdut.xcolumn1.blb)
+ v(xdut.xslice1.xsense_sense) v(xdut.xslice1.xsense_sense_b) v(xdut.xslice1.xsense_iso) v(xdut.xslice1.xsense_tail_en) v(xdut.xslice2.bl) v(xdut.xslice2.blb)
+ v(xdut.xcolumn2.bl) v(xdut.xcolumn2.blb) v(xdut.xslice2.xsense_sense) v(xdut.xslice2.xsense_sense_b) v(xdut.xslice2.xsense_iso) v(xdut.xslice2.xsense_tail_en)
+ v(xdut.xslice3.bl) v(xdut.xslice3.blb) v(xdut.xcolumn3.bl) v(xdut.xcolumn3.blb) v(xdut.xslice3.xsense_sense) v(xdut.xslice3.xsense_sense_b)
+ v(xdut.xslice3.xsense_iso) v(xdut.xslice3.xsense_tail_en) v(xdut.xslice4.bl) v(xdut.xslice4.blb) v(xdut.xcolumn4.bl) v(xdut.xcolumn4.blb)
+ v(xdut.xslice4.xsense_sense) v(xdut.xslice4.xsense_sense_b) v(xdut.xslice4.xsense_iso) v(xdut.xslice4.xsense_tail_en) v(xdut.xslice5.bl) v(xdut.xslice5.blb)
+ v(xdut.xcolumn5.bl) v(xdut.xcolumn5.blb) v(xdut.xslice5.xsense_sense) v(xdut.xslice5.xsense_sense_b) v(xdut.xslice5.xsense_iso) v(xdut.xslice5.xsense_tail_en)
+ v(xdut.xslice6.bl) v(xdut.xslice6.blb) v(xdut.xcolumn6.bl) v(xdut.xcolumn6.blb) v(xdut.xslice6.xsense_sense) v(xdut.xslice6.xsense_sense_b)
+ v(xdut.xslice6.xsense_iso) v(xdut.xslice6.xsense_tail_en) v(xdut.xslice7.bl) v(xdut.xslice7.blb) v(xdut.xcolumn7.bl) v(xdut.xcolumn7.blb)
+ v(xdut.xslice7.xsense_sense) v(xdut.xslice7.xsense_sense_b) v(xdut.xslice7.xsense_iso) v(xdut.xslice7.xsense_tail_en)
+ v(xdut.xslice0.xcore_xcell0_q) v(xdut.xslice0.xcore_xcell15_q) v(xdut.xslice1.xcore_xcell0_q) v(xdut.xslice1.xcore_xcell15_q)
+ v(xdut.xslice2.xcore_xcell0_q) v(xdut.xslice2.xcore_xcell15_q) v(xdut.xslice3.xcore_xcell0_q) v(xdut.xslice3.xcore_xcell15_q)
+ v(xdut.xslice4.xcore_xcell0_q) v(xdut.xslice4.xcore_xcell15_q) v(xdut.xslice5.xcore_xcell0_q) v(xdut.xslice5.xcore_xcell15_q)
+ v(xdut.xslice6.xcore_xcell0_q) v(xdut.xslice6.xcore_xcell15_q) v(xdut.xslice7.xcore_xcell0_q) v(xdut.xslice7.xcore_xcell15_q)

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
let bl0 = v(xdut.xslice0.bl)
let blb0 = v(xdut.xslice0.blb)
let half_bl0 = v(xdut.xcolumn0.bl)
let half_blb0 = v(xdut.xcolumn0.blb)
let sense0 = v(xdut.xslice0.xsense_sense)
let sense_b0 = v(xdut.xslice0.xsense_sense_b)
let iso0 = v(xdut.xslice0.xsense_iso)
let tail_en0 = v(xdut.xslice0.xsense_tail_en)
let bl1 = v(xdut.xslice1.bl)
let blb1 = v(xdut.xslice1.blb)
let half_bl1 = v(xdut.xcolumn1.bl)
let half_blb1 = v(xdut.xcolumn1.blb)
let sense1 = v(xdut.xslice1.xsense_sense)
let sense_b1 = v(xdut.xslice1.xsense_sense_b)
let iso1 = v(xdut.xslice1.xsense_iso)
let tail_en1 = v(xdut.xslice1.xsense_tail_en)
let bl2 = v(xdut.xslice2.bl)
let blb2 = v(xdut.xslice2.blb)
let half_bl2 = v(xdut.xcolumn2.bl)
let half_blb2 = v(xdut.xcolumn2.blb)
let sense2 = v(xdut.xslice2.xsense_sense)
let sense_b2 = v(xdut.xslice2.xsense_sense_b)
let iso2 = v(xdut.xslice2.xsense_iso)
let tail_en2 = v(xdut.xslice2.xsense_tail_en)
let bl3 = v(xdut.xslice3.bl)
let blb3 = v(xdut.xslice3.blb)
let half_bl3 = v(xdut.xcolumn3.bl)
let half_blb3 = v(xdut.xcolumn3.blb)
let sense3 = v(xdut.xslice3.xsense_sense)
let sense_b3 = v(xdut.xslice3.xsense_sense_b)
let iso3 = v(xdut.xslice3.xsense_iso)
let tail_en3 = v(xdut.xslice3.xsense_tail_en)
let bl4 = v(xdut.xslice4.bl)
let blb4 = v(xdut.xslice4.blb)
let half_bl4 = v(xdut.xcolumn4.bl)
let half_blb4 = v(xdut.xcolumn4.blb)
let sense4 = v(xdut.xslice4.xsense_sense)
let sense_b4 = v(xdut.xslice4.xsense_sense_b)
let iso4 = v(xdut.xslice4.xsense_iso)
let tail_en4 = v(xdut.xslice4.xsense_tail_en)
let bl5 = v(xdut.xslice5.bl)
let blb5 = v(xdut.xslice5.blb)
let half_bl5 = v(xdut.xcolumn5.bl)
let half_blb5 = v(xdut.xcolumn5.blb)
let sense5 = v(xdut.xslice5.xsense_sense)
let sense_b5 = v(xdut.xslice5.xsense_sense_b)
let iso5 = v(xdut.xslice5.xsense_iso)
let tail_en5 = v(xdut.xslice5.xsense_tail_en)
let bl6 = v(xdut.xslice6.bl)
let blb6 = v(xdut.xslice6.blb)
let half_bl6 = v(xdut.xcolumn6.bl)
let half_blb6 = v(xdut.xcolumn6.blb)
let sense6 = v(xdut.xslice6.xsense_sense)
let sense_b6 = v(xdut.xslice6.xsense_sense_b)
let iso6 = v(xdut.xslice6.xsense_iso)
let tail_en6 = v(xdut.xslice6.xsense_tail_en)
let bl7 = v(xdut.xslice7.bl)
let blb7 = v(xdut.xslice7.blb)
let half_bl7 = v(xdut.xcolumn7.bl)
let half_blb7 = v(xdut.xcolumn7.blb)
let sense7 = v(xdut.xslice7.xsense_sense)
let sense_b7 = v(xdut.xslice7.xsense_sense_b)
let iso7 = v(xdut.xslice7.xsense_iso)
let tail_en7 = v(xdut.xslice7.xsense_tail_en)
let cell0_q0 = v(xdut.xslice0.xcore_xcell0_q)
let cell15_q0 = v(xdut.xslice0.xcore_xcell15_q)
let cell0_q1 = v(xdut.xslice1.xcore_xcell0_q)
let cell15_q1 = v(xdut.xslice1.xcore_xcell15_q)
let cell0_q2 = v(xdut.xslice2.xcore_xcell0_q)
let cell15_q2 = v(xdut.xslice2.xcore_xcell15_q)
let cell0_q3 = v(xdut.xslice3.xcore_xcell0_q)
let cell15_q3 = v(xdut.xslice3.xcore_xcell15_q)
let cell0_q4 = v(xdut.xslice4.xcore_xcell0_q)
let cell15_q4 = v(xdut.xslice4.xcore_xcell15_q)
let cell0_q5 = v(xdut.xslice5.xcore_xcell0_q)
let cell15_q5 = v(xdut.xslice5.xcore_xcell15_q)
let cell0_q6 = v(xdut.xslice6.xcore_xcell0_q)
let cell15_q6 = v(xdut.xslice6.xcore_xcell15_q)
let cell0_q7 = v(xdut.xslice7.xcore_xcell0_q)
let cell15_q7 = v(xdut.xslice7.xcore_xcell15_q)
wrdata waves.txt vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 sae wl_en pre_n replica sel sel_n
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dl4 dlb4 dl5 dlb5 dl6 dlb6 dl7
+ dlb7 wl0 wl15
+ bl0 blb0 half_bl0 half_blb0 sense0 sense_b0 iso0 tail_en0
+ bl1 blb1 half_bl1 half_blb1 sense1 sense_b1 iso1 tail_en1
+ bl2 blb2 half_bl2 half_blb2 sense2 sense_b2 iso2 tail_en2
+ bl3 blb3 half_bl3 half_blb3 sense3 sense_b3 iso3 tail_en3
+ bl4 blb4 half_bl4 half_blb4 sense4 sense_b4 iso4 tail_en4
+ bl5 blb5 half_bl5 half_blb5 sense5 sense_b5 iso5 tail_en5
+ bl6 blb6 half_bl6 half_blb6 sense6 sense_b6 iso6 tail_en6
+ bl7 blb7 half_bl7 half_blb7 sense7 sense_b7 iso7 tail_en7
+ cell0_q0 cell15_q0 cell0_q1 cell15_q1 cell0_q2 cell15_q2 cell0_q3 cell15_q3
+ cell0_q4 cell15_q4 cell0_q5 cell15_q5 cell0_q6 cell15_q6 cell0_q7 cell15_q7
.endc
.end
