* -----------------------------------------------------------------------------
* sense_amp.spice  Latch sense amplifier with local enable buffer
* -----------------------------------------------------------------------------
* Threshold sigma per device follows the kit's mismatch expression for the
* 01v8 devices. The input pair sets the offset, the loads and isolation add
* well under 1 mV because they conduct only after the pair has decided.

.subckt sense_amp dl dlb sae pre_n dout vdd vss

* data-line precharge and equaliser
* The bitline precharge reaches the data lines only through the selected mux
* leg, which left them up to 69 mV apart at the next access. Minimum devices
* bring 25 fF of data line and sense node back from 0 V within 1 mV in the
* low phase, and keep pre_n's load and its kick on the lines small.
XPDL  dl      pre_n   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDLB dlb     pre_n   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPEQ  dl      pre_n   dlb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local enable buffer
* sae is a long line with a slow edge. iso turns the isolation off with a
* sharp edge, and the tail follows two stages later. Each stage is skewed
* toward the rising edge of sae. On the falling edge the tail stays on two
* stages after the isolation reopens, when the latch has long decided. A
* first cut with a NOR for the tail, wired on channel tracks, drew 0.145 pC a
* read in each slice.
XPB1  sae_b   sae     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB1  sae_b   sae     vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
* two isolation gates, the stack and the inverter below; 5 um gives a
* 0.1 ns edge at ss_cold and sf_hot, -40 C, 1.45 V
XPB2  iso     sae_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XNB2  iso     sae_b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB3  iso_b   iso     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB3  iso_b   iso     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* into the 3 um tail
XPB4  tail_en iso_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XNB4  tail_en iso_b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolation, open while iso is low
* 1 um adds 0.2 mV sigma
XPIL  dl      iso     sense   vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPIR  dlb     iso     sense_b vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* input pair
* 4/0.3 gives 4.0 mV each and 5.6 mV for the pair, W/L 13 for a fast decision.
* At 2.5/0.3 the drawn pair's systematic offset rose to 2.5 mV.
XNL   sense   sense_b tail    vss  sky130_fd_pr__nfet_01v8 w=4.0  l=0.3  ad=1.16   as=1.16   pd=8.58 ps=8.58
XNR   sense_b sense   tail    vss  sky130_fd_pr__nfet_01v8 w=4.0  l=0.3  ad=1.16   as=1.16   pd=8.58 ps=8.58

* loads
* 15 mV each but under 0.5 mV at the input, minimum length keeps the nodes light
XPL   sense   sense_b vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPR   sense_b sense   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* tail
XNT   tail    tail_en vss     vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58

* sense node inverters
* trip near vdd/2, the winning node dips to about vdd/2 on small splits and
* then half-opens its stack at most
XNIL  fall    sense   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIL2 fall    sense   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIR  fall_b  sense_b vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIR2 fall_b  sense_b vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set and reset stacks
* The stacks open with the isolation, so a data line pulled low by a write
* with sae low cannot reach dout. Gated by tail_en, whose edge is slow, they
* held dout back by 0.3 ns at ss, -40 C, 1.71 V.
XNSE  stack   iso     vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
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
