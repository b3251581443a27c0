* -----------------------------------------------------------------------------
* select_replica.spice  Eighth-load copy of the select driver
* -----------------------------------------------------------------------------
* The input inverter, the inner inverter and the transmission gate are the
* select driver's own. The output inverters and their load are an eighth of
* the real ones, the output at the kit's minimum widths. The inner stages
* then see a seventh of the real output gate and run ahead of the select
* driver. Full-size dummy gates on them cost 0.15 pC a cycle, so they were
* left out and the decode margin rows hold the difference.

.include column_mux.spice

.subckt select_replica col sel sel_n vdd vss
* input stage and inner stages, as in select_driver
XPIN  colb col vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNIN  colb col vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
XPMN  coln colb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNMN  coln colb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTG  colt vss colb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTG  colt vdd colb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stages at the minimum, a seventh of 6/3 um
XPON  sel_n coln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNON  sel_n coln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOT  sel colt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNOT  sel colt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* an eighth of the line: 4 of 32 mux gates on each line, and of its wire
Xmux0 vdd vdd sel sel_n vdd vdd vdd vss column_mux
Xmux1 vdd vdd sel_n sel vdd vdd vdd vss column_mux
CWS  sel   vss 2.6f  $ an eighth of 21 fF
CWSN sel_n vss 2.6f  $ an eighth of 21 fF
.ends select_replica
