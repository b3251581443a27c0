* -----------------------------------------------------------------------------
* column_mux.spice  One 2:1 mux leg, a transmission gate per bitline
* -----------------------------------------------------------------------------

.subckt column_mux bl blb sel sel_n dl dlb vdd vss
* NFET carries the write low level
XNBL  bl  sel   dl  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBLB blb sel   dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PFET carries the read split, which stays near vdd
XPBL  bl  sel_n dl  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBLB blb sel_n dlb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends column_mux
