* -----------------------------------------------------------------------------
* precharge.spice  Bitline precharge and equalizer
* -----------------------------------------------------------------------------

.subckt precharge bl blb pre_n vdd
* 0.42 um brings a 30 fF bitline from 0 V to 90% of vdd in about 0.8 ns at
* tt and 1.6 ns at ss, -40 C, 1.45 V, inside the low phase of either mode.
* 0.84 um doubled pre_n's load on 48 gates and the kick that each turn-off
* gives the bitlines, up to 130 mV above vdd at tt.
XPBL  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBLB blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* equalizer only trims what the two pull-ups leave apart
XPEQ  bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
