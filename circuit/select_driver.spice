* -----------------------------------------------------------------------------
* select_driver.spice  Complementary column-select drivers
* -----------------------------------------------------------------------------
* sel and sel_n each carry 32 mux gates and a wire across 16 columns, about
* 60 fF. The sel path passes an always-on transmission gate where the sel_n
* path has an inverter, so the two outputs cross together.

.subckt select_driver col sel sel_n vdd vss
* input stage, light load on the controller flop
XPIN  colb col vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNIN  colb col vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

* sel_n path: inverter, then output inverter
XPMN  coln colb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNMN  coln colb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPON  sel_n coln vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNON  sel_n coln vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sel path: always-on transmission gate sized as the inverter above
XPTG  colt vss colb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTG  colt vdd colb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOT  sel colt vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNOT  sel colt vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends select_driver
