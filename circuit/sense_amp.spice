* -----------------------------------------------------------------------------
* sense_amp.spice  Latch sense amplifier with clocked output latch
* -----------------------------------------------------------------------------

.subckt sense_amp dl dlb sae dout vdd vss

* isolation, open while sae is low
XPIL  dl  sae sense   vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPIR  dlb sae sense_b vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch input pair, long channel for matching
XNL   sense   sense_b tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
XNR   sense_b sense   tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58

* latch loads
XPL   sense   sense_b vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.3  ad=0.58   as=0.58   pd=4.58 ps=4.58
XPR   sense_b sense   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.3  ad=0.58   as=0.58   pd=4.58 ps=4.58

* tail
XNT   tail    sae     vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* sense node inverters, tripping low
XNIL  fall    sense   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIL2 fall    sense   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNIR  fall_b  sense_b vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIR2 fall_b  sense_b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset stacks, enabled by sae
XNSE  stack   sae     vss   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNSET hold_b  fall_b  stack vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNRST hold    fall    stack vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* storage pair
XNHA  hold    hold_b  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHA  hold    hold_b  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHB  hold_b  hold    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHB  hold_b  hold    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
XNO   dout    hold_b  vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPO   dout    hold_b  vdd   vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
.ends sense_amp
