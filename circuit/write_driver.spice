* -----------------------------------------------------------------------------
* write_driver.spice  Data-line pull-down for writes
* -----------------------------------------------------------------------------

.subckt write_driver din wd_en dl dlb vdd vss
* data inverter
XPINV din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNINV din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks
* 2 um stacks take 20 fF of data line and 30 fF of bitline through the mux
* below 0.1 V in well under 0.5 ns at the slow corner
XNDL   dl   din_b mid   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDLE  mid  wd_en vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDLB  dlb  din   midb  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDLBE midb wd_en vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends write_driver
