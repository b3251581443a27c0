* -----------------------------------------------------------------------------
* precharge.spice  Bitline precharge and equalizer
* -----------------------------------------------------------------------------

.subckt precharge bl blb pre_n vdd
* 0.84 um brings a 30 fF bitline from 0 V to 90% of vdd in 0.4 ns at tt
* and 0.8 ns at ss, -40 C, 1.45 V, well inside the low phase
XPBL  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBLB blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equalizer only trims what the two pull-ups leave apart
XPEQ  bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
