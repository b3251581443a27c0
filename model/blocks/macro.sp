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
* bench, extracted slice). Each slice saves read_access's nodes, for the
* split at the sense nodes when the isolation closes.

.param vdd=1.8 mode=0
.include ../../bench/stimulus/model_read.spice
.include ../../bench/macro_harness.spice

.save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.sae) v(xdut.wl_en) v(xdut.wl0) v(xdut.wl15) v(xdut.dl0) v(xdut.dlb0) v(xdut.xslice0.bl)
+ v(xdut.xslice0.blb) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb) v(xdut.xslice0.xsense_sense)
+ v(xdut.xslice0.xsense_sense_b) v(xdut.xslice0.xsense_iso) v(xdut.xslice0.xsense_tail_en)
+ v(xdut.dl1) v(xdut.dlb1) v(xdut.xslice1.bl) v(xdut.xslice1.blb) v(xdut.xcolumn1.bl)
+ v(xdut.xcolumn1.blb) v(xdut.xslice1.xsense_sense) v(xdut.xslice1.xsense_sense_b)
+ v(xdut.xslice1.xsense_iso) v(xdut.xslice1.xsense_tail_en) v(xdut.dl2) v(xdut.dlb2)
+ v(xdut.xslice2.bl) v(xdut.xslice2.blb) v(xdut.xcolumn2.bl) v(xdut.xcolumn2.blb)
+ v(xdut.xslice2.xsense_sense) v(xdut.xslice2.xsense_sense_b) v(xdut.xslice2.xsense_iso)
+ v(xdut.xslice2.xsense_tail_en) v(xdut.dl3) v(xdut.dlb3) v(xdut.xslice3.bl) v(xdut.xslice3.blb)
+ v(xdut.xcolumn3.bl) v(xdut.xcolumn3.blb) v(xdut.xslice3.xsense_sense)
+ v(xdut.xslice3.xsense_sense_b) v(xdut.xslice3.xsense_iso) v(xdut.xslice3.xsense_tail_en)
+ v(xdut.dl4) v(xdut.dlb4) v(xdut.xslice4.bl) v(xdut.xslice4.blb) v(xdut.xcolumn4.bl)
+ v(xdut.xcolumn4.blb) v(xdut.xslice4.xsense_sense) v(xdut.xslice4.xsense_sense_b)
+ v(xdut.xslice4.xsense_iso) v(xdut.xslice4.xsense_tail_en) v(xdut.dl5) v(xdut.dlb5)
+ v(xdut.xslice5.bl) v(xdut.xslice5.blb) v(xdut.xcolumn5.bl) v(xdut.xcolumn5.blb)
+ v(xdut.xslice5.xsense_sense) v(xdut.xslice5.xsense_sense_b) v(xdut.xslice5.xsense_iso)
+ v(xdut.xslice5.xsense_tail_en) v(xdut.dl6) v(xdut.dlb6) v(xdut.xslice6.bl) v(xdut.xslice6.blb)
+ v(xdut.xcolumn6.bl) v(xdut.xcolumn6.blb) v(xdut.xslice6.xsense_sense)
+ v(xdut.xslice6.xsense_sense_b) v(xdut.xslice6.xsense_iso) v(xdut.xslice6.xsense_tail_en)
+ v(xdut.dl7) v(xdut.dlb7) v(xdut.xslice7.bl) v(xdut.xslice7.blb) v(xdut.xcolumn7.bl)
+ v(xdut.xcolumn7.blb) v(xdut.xslice7.xsense_sense) v(xdut.xslice7.xsense_sense_b)
+ v(xdut.xslice7.xsense_iso) v(xdut.xslice7.xsense_tail_en)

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
let wl_en = v(xdut.wl_en)
let wl0 = v(xdut.wl0)
let wl15 = v(xdut.wl15)
let dl0 = v(xdut.dl0)
let dlb0 = v(xdut.dlb0)
let bl0 = v(xdut.xslice0.bl)
let blb0 = v(xdut.xslice0.blb)
let half_bl0 = v(xdut.xcolumn0.bl)
let half_blb0 = v(xdut.xcolumn0.blb)
let sense0 = v(xdut.xslice0.xsense_sense)
let sense_b0 = v(xdut.xslice0.xsense_sense_b)
let iso0 = v(xdut.xslice0.xsense_iso)
let tail_en0 = v(xdut.xslice0.xsense_tail_en)
let dl1 = v(xdut.dl1)
let dlb1 = v(xdut.dlb1)
let bl1 = v(xdut.xslice1.bl)
let blb1 = v(xdut.xslice1.blb)
let half_bl1 = v(xdut.xcolumn1.bl)
let half_blb1 = v(xdut.xcolumn1.blb)
let sense1 = v(xdut.xslice1.xsense_sense)
let sense_b1 = v(xdut.xslice1.xsense_sense_b)
let iso1 = v(xdut.xslice1.xsense_iso)
let tail_en1 = v(xdut.xslice1.xsense_tail_en)
let dl2 = v(xdut.dl2)
let dlb2 = v(xdut.dlb2)
let bl2 = v(xdut.xslice2.bl)
let blb2 = v(xdut.xslice2.blb)
let half_bl2 = v(xdut.xcolumn2.bl)
let half_blb2 = v(xdut.xcolumn2.blb)
let sense2 = v(xdut.xslice2.xsense_sense)
let sense_b2 = v(xdut.xslice2.xsense_sense_b)
let iso2 = v(xdut.xslice2.xsense_iso)
let tail_en2 = v(xdut.xslice2.xsense_tail_en)
let dl3 = v(xdut.dl3)
let dlb3 = v(xdut.dlb3)
let bl3 = v(xdut.xslice3.bl)
let blb3 = v(xdut.xslice3.blb)
let half_bl3 = v(xdut.xcolumn3.bl)
let half_blb3 = v(xdut.xcolumn3.blb)
let sense3 = v(xdut.xslice3.xsense_sense)
let sense_b3 = v(xdut.xslice3.xsense_sense_b)
let iso3 = v(xdut.xslice3.xsense_iso)
let tail_en3 = v(xdut.xslice3.xsense_tail_en)
let dl4 = v(xdut.dl4)
let dlb4 = v(xdut.dlb4)
let bl4 = v(xdut.xslice4.bl)
let blb4 = v(xdut.xslice4.blb)
let half_bl4 = v(xdut.xcolumn4.bl)
let half_blb4 = v(xdut.xcolumn4.blb)
let sense4 = v(xdut.xslice4.xsense_sense)
let sense_b4 = v(xdut.xslice4.xsense_sense_b)
let iso4 = v(xdut.xslice4.xsense_iso)
let tail_en4 = v(xdut.xslice4.xsense_tail_en)
let dl5 = v(xdut.dl5)
let dlb5 = v(xdut.dlb5)
let bl5 = v(xdut.xslice5.bl)
let blb5 = v(xdut.xslice5.blb)
let half_bl5 = v(xdut.xcolumn5.bl)
let half_blb5 = v(xdut.xcolumn5.blb)
let sense5 = v(xdut.xslice5.xsense_sense)
let sense_b5 = v(xdut.xslice5.xsense_sense_b)
let iso5 = v(xdut.xslice5.xsense_iso)
let tail_en5 = v(xdut.xslice5.xsense_tail_en)
let dl6 = v(xdut.dl6)
let dlb6 = v(xdut.dlb6)
let bl6 = v(xdut.xslice6.bl)
let blb6 = v(xdut.xslice6.blb)
let half_bl6 = v(xdut.xcolumn6.bl)
let half_blb6 = v(xdut.xcolumn6.blb)
let sense6 = v(xdut.xslice6.xsense_sense)
let sense_b6 = v(xdut.xslice6.xsense_sense_b)
let iso6 = v(xdut.xslice6.xsense_iso)
let tail_en6 = v(xdut.xslice6.xsense_tail_en)
let dl7 = v(xdut.dl7)
let dlb7 = v(xdut.dlb7)
let bl7 = v(xdut.xslice7.bl)
let blb7 = v(xdut.xslice7.blb)
let half_bl7 = v(xdut.xcolumn7.bl)
let half_blb7 = v(xdut.xcolumn7.blb)
let sense7 = v(xdut.xslice7.xsense_sense)
let sense_b7 = v(xdut.xslice7.xsense_sense_b)
let iso7 = v(xdut.xslice7.xsense_iso)
let tail_en7 = v(xdut.xslice7.xsense_tail_en)
wrdata waves.txt vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 sae wl_en wl0 wl15 dl0 dlb0
+ bl0 blb0 half_bl0 half_blb0 sense0 sense_b0 iso0 tail_en0 dl1 dlb1 bl1 blb1 half_bl1 half_blb1
+ sense1 sense_b1 iso1 tail_en1 dl2 dlb2 bl2 blb2 half_bl2 half_blb2 sense2 sense_b2 iso2 tail_en2
+ dl3 dlb3 bl3 blb3 half_bl3 half_blb3 sense3 sense_b3 iso3 tail_en3 dl4 dlb4 bl4 blb4 half_bl4
+ half_blb4 sense4 sense_b4 iso4 tail_en4 dl5 dlb5 bl5 blb5 half_bl5 half_blb5 sense5 sense_b5 iso5
+ tail_en5 dl6 dlb6 bl6 blb6 half_bl6 half_blb6 sense6 sense_b6 iso6 tail_en6 dl7 dlb7 bl7 blb7
+ half_bl7 half_blb7 sense7 sense_b7 iso7 tail_en7
.endc
.end
