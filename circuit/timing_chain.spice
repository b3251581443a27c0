* -----------------------------------------------------------------------------
* timing_chain.spice  Replica-timed wl_en, sae, wd_en and pre_n
* -----------------------------------------------------------------------------
* wl_en waits for a replica of the slowest address path: the controller's
* flop type launched by clk, the decoder's true buffer, a predecoder gate and
* line, and the select driver with its full line load. Both replica ends must
* arrive before wl_en can rise, and access gates every output so that falling
* edges follow the end of the access at once.
* The replica flop takes clk as the controller's flops do. Once the controller
* is placed and routed, it must take the same leaf of the clock tree, and the
* controller netlist must come from the routed design with its port buffers.

.include select_driver.spice
.include column_mux.spice

.subckt timing_chain clk access write mode pre_n wl_en wd_en sae vdd vss

* replica flop reset, a pulse after each falling clk edge
* Eight delay stages. With four the pulse was 0.4 to 0.7 ns at sf, -40 C,
* 1.45 V and once left the flop set, so the replica did not rise on the next
* access. Eight give twice the width, and recovery still ends well before the
* next rising edge in fast mode.
XPCB  ckb   clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCB  ckb   clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1  ckd1  clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND1  ckd1  clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2  ckd2  ckd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND2  ckd2  ckd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3  ckd3  ckd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND3  ckd3  ckd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4  ckd4  ckd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND4  ckd4  ckd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD5  ckd5  ckd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND5  ckd5  ckd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD6  ckd6  ckd5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND6  ckd6  ckd5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD7  ckd7  ckd6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND7  ckd7  ckd6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD8  ckd8  ckd7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND8  ckd8  ckd7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRA  rrst_n ckb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRB  rrst_n ckd8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRA  rrst_n ckb  rrs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRB  rrs    ckd8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica flop
* The controller's address flops are dfxtp_1. dfrtp_1 adds the reset this
* replica needs, and its clock-to-output is no shorter, so it only adds margin.
Xflop clk vdd rrst_n vss vss vdd vdd repq sky130_fd_sc_hd__dfrtp_1
CWQ repq vss 5f  $ 25 um, as the controller-to-decoder wire

* replica row path: true buffer, predecoder NAND2 and inverter, line
XPRB0 r_b  repq vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNRB0 r_b  repq vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
XPRT0 r_t  r_b  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNRT0 r_t  r_b  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
CWRB r_b vss 3f  $ as the decoder's local buffer wire
CWRT r_t vss 3f  $ as the decoder's local buffer wire
* dummy predecoder inputs on both buffer outputs, as in the decoder
XPLB1 vdd r_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNLB1 vss r_b vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPLB2 vdd r_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNLB2 vss r_b vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPLT1 vdd r_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNLT1 vss r_t vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* predecoder copy, switching the lower series NFET, the slower input
XPRP  r_pn vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRQ  r_pn r_t  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRP  r_pn vdd  r_ps vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNRQ  r_ps r_t  vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPRI  r_p  r_pn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XNRI  r_p  r_pn vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* line load: four row-gate inputs and the wire, as on a predecoder line
XPL1 vdd r_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL1 vss r_p vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
XPL2 vdd r_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL2 vss r_p vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
XPL3 vdd r_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL3 vss r_p vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
XPL4 vdd r_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL4 vss r_p vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
CWRP r_p vss 8f  $ as a predecoder line, 45 um

* replica select path: the select driver with the load of the real lines
Xselrep repq rsel rseln vdd vss select_driver
Xmuxa0 vdd vdd rsel rseln vdd vdd vdd vss column_mux
Xmuxa1 vdd vdd rsel rseln vdd vdd vdd vss column_mux
Xmuxa2 vdd vdd rsel rseln vdd vdd vdd vss column_mux
Xmuxa3 vdd vdd rsel rseln vdd vdd vdd vss column_mux
Xmuxa4 vdd vdd rsel rseln vdd vdd vdd vss column_mux
Xmuxa5 vdd vdd rsel rseln vdd vdd vdd vss column_mux
Xmuxa6 vdd vdd rsel rseln vdd vdd vdd vss column_mux
Xmuxa7 vdd vdd rsel rseln vdd vdd vdd vss column_mux
Xmuxb0 vdd vdd rseln rsel vdd vdd vdd vss column_mux
Xmuxb1 vdd vdd rseln rsel vdd vdd vdd vss column_mux
Xmuxb2 vdd vdd rseln rsel vdd vdd vdd vss column_mux
Xmuxb3 vdd vdd rseln rsel vdd vdd vdd vss column_mux
Xmuxb4 vdd vdd rseln rsel vdd vdd vdd vss column_mux
Xmuxb5 vdd vdd rseln rsel vdd vdd vdd vss column_mux
Xmuxb6 vdd vdd rseln rsel vdd vdd vdd vss column_mux
Xmuxb7 vdd vdd rseln rsel vdd vdd vdd vss column_mux
CWRS  rsel  vss 21f  $ as sel: 16 column crossings and 25 um from the driver
CWRSN rseln vss 21f  $ as sel_n: 16 column crossings and 25 um from the driver

* both replica ends arrived
XPSI  rseln_b rseln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSI  rseln_b rseln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDA  arrived_n r_p     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB  arrived_n rsel    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDC  arrived_n rseln_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDA  arrived_n r_p     dns1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNDB  dns1      rsel    dns2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNDC  dns2      rseln_b vss  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPDI  arrived arrived_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDI  arrived arrived_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode margin, two stages
* Without them the margin was 23% of the replica delay at ss, -40 C, 1.45 V.
XPM1  margin_n arrived  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNM1  margin_n arrived  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM2  done     margin_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNM2  done     margin_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wl_en = access and done
XPEA  wl_en_n access vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPEB  wl_en_n done   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEA  wl_en_n access wes vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEB  wes     done   vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives 16 row gates and 45 um of wire, about 45 fF
XPEO  wl_en wl_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNEO  wl_en wl_en_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense delay, fast-mode part
XPF1 sf1 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF1 sf1 wl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF2 sf2 sf1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF2 sf2 sf1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF3 sf3 sf2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF3 sf3 sf2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF4 sf4 sf3   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF4 sf4 sf3   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense delay, added in low-voltage mode, long channels for delay
XPL11 sl1 sf4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL11 sl1 sf4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL12 sl2 sl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL12 sl2 sl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL13 sl3 sl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL13 sl3 sl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL14 sl4 sl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL14 sl4 sl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mode select, NAND-NAND
XPMB mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNMB mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSA ssf_n sf4    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSB ssf_n mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSA ssf_n sf4    ssf_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSB ssf_s mode_b vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSC ssl_n sl4    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSD ssl_n mode   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSC ssl_n sl4    ssl_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSD ssl_s mode   vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSE sdel  ssf_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSF sdel  ssl_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSE sdel  ssf_n sds  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSF sds   ssl_n vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sae = sdel and access and not write
XPWB write_b write vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNWB write_b write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPAA sae_n sdel    vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAB sae_n access  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAC sae_n write_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAA sae_n sdel    sas1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNAB sas1  access  sas2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNAC sas2  write_b vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* drives eight sense amplifiers and the line across 16 columns, about 60 fF
XPAO sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAO sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wd_en = wl_en and write
XPWA wd_en_n wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWC wd_en_n write vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNWA wd_en_n wl_en wws  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNWC wws     write vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives eight write-driver enables (4 um of gate each) and the line, about 65 fF
XPWO wd_en wd_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWO wd_en wd_en_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre_n = access or wl_en
XPOA pon  access vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOB pre  wl_en  pon  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNOA pre  access vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNOB pre  wl_en  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives 48 precharge gates, 34 um of PFET, and the line, about 70 fF
XPPO pre_n pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNPO pre_n pre vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends timing_chain
