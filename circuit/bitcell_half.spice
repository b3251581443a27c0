* -----------------------------------------------------------------------------
* bitcell_half.spice  Inverter and access device of the cell
* -----------------------------------------------------------------------------
* Provisional sizes, to be set against the read SNM and write trip rows.

.subckt bitcell_half bl wl q qb vdd vss
XPD q  qb vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA bl wl q   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPU q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_half
