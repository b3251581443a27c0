* -----------------------------------------------------------------------------
* wordline_driver.spice  Tapered three-stage wordline driver
* -----------------------------------------------------------------------------
* The wordline carries 32 access gates and a wire across 16 columns, about
* 65 fF. Stages taper by about three.

.subckt wordline_driver row_n wl vdd vss
XP1 n1 row_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 n1 row_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 n2 n1    vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XN2 n2 n1    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* last stage: NFET wide enough that the wordline closes as fast as it opens
XP3 wl n2    vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XN3 wl n2    vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
.ends wordline_driver
