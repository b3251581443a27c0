* -----------------------------------------------------------------------------
* sense_amp.spice  Latch sense amplifier with clocked output latch
* -----------------------------------------------------------------------------
* Threshold sigma per device follows the kit's mismatch expression for the
* 01v8 devices. The input pair sets the offset, the loads and isolation add
* well under 1 mV because they conduct only after the pair has decided.

.subckt sense_amp dl dlb sae dout vdd vss

* isolation, open while sae is low
* 1 um adds 0.2 mV sigma, and a discharged sense node is back within 0.5 mV of
* its data line 3.5 ns after sae falls at ss, -40 C, 1.45 V
XPIL  dl      sae     sense   vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPIR  dlb     sae     sense_b vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* input pair
* 4/0.3 gives 4.0 mV each and 5.6 mV for the pair, W/L 13 for a fast decision
XNL   sense   sense_b tail    vss  sky130_fd_pr__nfet_01v8 w=4.0  l=0.3  ad=1.16   as=1.16   pd=8.58 ps=8.58
XNR   sense_b sense   tail    vss  sky130_fd_pr__nfet_01v8 w=4.0  l=0.3  ad=1.16   as=1.16   pd=8.58 ps=8.58

* loads
* 15 mV each but under 0.5 mV at the input, minimum length keeps the nodes light
XPL   sense   sense_b vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPR   sense_b sense   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* tail
* 3 um, a larger tail gains little because the sae edge sets the start
XNT   tail    sae     vss     vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58

* sense node inverters
* trip near vdd/2, the winning node dips to about vdd/2 on small splits and
* then half-opens its stack at most
XNIL  fall    sense   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIL2 fall    sense   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIR  fall_b  sense_b vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIR2 fall_b  sense_b vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set and reset stacks
* The stacks are gated by sae, so a data line pulled low by a write with sae
* low cannot reach dout.
XNSE  stack   sae     vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XNSET hold_b  fall_b  stack   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XNRST hold    fall    stack   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* storage pair
* weak against the stacks, the hold_b side doubled so a reset reaches dout quickly
XNHA  hold    hold_b  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHA  hold    hold_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHB  hold_b  hold    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHB  hold_b  hold    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer
* a kit buf_2 input and 10 fF of wire, edges of 0.2 ns at ss, -40 C, 1.45 V
XNO   dout    hold_b  vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPO   dout    hold_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends sense_amp
