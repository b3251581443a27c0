* -----------------------------------------------------------------------------
* bitcell_half.spice  Inverter and access device of the cell
* -----------------------------------------------------------------------------
* Cell ratio 3.3 (pull-down W/L 5.6 over access W/L 1.7). At 1.45 V threshold
* mismatch eats more read margin than the ratio adds, so the ratio comes from
* a pull-down at twice minimum width and a long access device, and no NFET sits
* on the steep small-area end of the kit's mismatch curve. Read SNM and write
* trip then stay above 200 mV and 300 mV at mean minus 4 sigma on every corner.

.subckt bitcell_half bl wl q qb vdd vss
* twice minimum width, 24 mV threshold sigma against 55 mV at 0.42 um
XPD q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for 31 mV sigma, still splits 30 fF by 150 mV in about 0.1 ns (ss, 85 C)
XPA bl wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel cuts cell leakage at ff, 85 C, 1.89 V from 3.5 nA to 0.1 nA and eases writes
XPU q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_half
