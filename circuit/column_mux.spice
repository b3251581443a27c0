* -----------------------------------------------------------------------------
* column_mux.spice  One 2:1 mux leg, a transmission gate per bitline
* -----------------------------------------------------------------------------

.subckt column_mux bl blb sel sel_n dl dlb vdd vss
* NFET carries the write low level
XNBL  bl  sel   dl  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBLB blb sel   dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PFET carries the read split, which stays near vdd, where the NFET is off.
* 1.68 um halves the 5.5 kOhm of 0.84 um at ss, -40 C, 1.45 V, so the data
* line and sense node trail the bitline by about 90 mV at 1.25 V/ns and
* catch up while the wordline closes.
XPBL  bl  sel_n dl  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPBLB blb sel_n dlb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends column_mux
