* -----------------------------------------------------------------------------
* write_driver.spice  Data-line pull-down for writes
* -----------------------------------------------------------------------------

.subckt write_driver din wd_en dl dlb vdd vss
* data inverter
XPINV din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNINV din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks
* 2 um stacks take 20 fF of data line and 30 fF of bitline through the mux
* below 0.1 V in well under 0.5 ns at the slow corner.
* The enable device sits on the data line. With the data device there, a din
* change at the start of a read joined the stack's middle node, left at 0 V
* by the last write, to dl, and the extracted slice read 1s as 0s at tt.
XNDLE  dl   wd_en mid   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDL   mid  din_b vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDLBE dlb  wd_en midb  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDLB  midb din   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends write_driver
