* -----------------------------------------------------------------------------
* timing_chain.spice  Replica-timed wl_en, sae, wd_en and pre_n
* -----------------------------------------------------------------------------
* The controller decides the phases from the clock edges, and this chain
* delays their rising edges and drives the lines on vdd. wl_en waits for a
* replica of the slowest address path: the controller's launch register and
* port buffer, the decoder's true buffer, a predecoder gate and line, and
* eighth-load copies of the select driver for both directions of col. The
* mode-selected chain started by wl_en ends wl_en on reads, and a write
* delay started by wd_en ends it on writes, through a latch that wl_on
* clears. sae follows the latch a decoder-and-driver delay later, so the
* wordline has closed when it fires, and falls with sense_on. pre_n holds
* precharge off while pre_off or wl_en is high.

.include select_replica.spice
.include column_mux.spice

.subckt timing_chain launch pre_off wl_on sense_on write_on mode pre_n wl_en wd_en sae vdd vss

* replica launch
* launch comes from the controller's toggle register through its port buffer,
* as the address does, so the replica starts with the address and returns low
* after each falling edge.
CWQ launch vss 5f  $ 25 um, as the controller-to-decoder wire

* replica row path: true buffer, predecoder NAND2 and inverter, line
XPRB0 r_b  launch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNRB0 r_b  launch vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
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
XPRI  r_p  r_pn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNRI  r_p  r_pn vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
* half a predecoder line: two row-gate inputs and half the wire, driven by
* half the predecoder inverter
XPL1 vdd r_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL1 vss r_p vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
XPL2 vdd r_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL2 vss r_p vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
CWRP r_p vss 4f  $ half a predecoder line

* replica select path
* Two copies of the select driver, one for each direction of col, since col
* falling is the slower edge at sf. Each keeps the first stages at full size
* and scales the output inverters and their line load to an eighth. The
* falling copy starts from an inverter, which keeps it a stage behind col.
Xselrise launch rsel rseln vdd vss select_replica
XPLI  launch_b launch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNLI  launch_b launch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xselfall launch_b fsel fseln vdd vss select_replica

* every replica end arrived
* rsel high, rseln low, fsel low and fseln high
XPSI  rseln_b rseln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSI  rseln_b rseln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPFI  fsel_b  fsel  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNFI  fsel_b  fsel  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDA  row_ok_n r_p     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB  row_ok_n rsel    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDC  row_ok_n rseln_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDA  row_ok_n r_p     dns1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNDB  dns1     rsel    dns2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNDC  dns2     rseln_b vss  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPFA  fall_ok_n fsel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPFB  fall_ok_n fseln  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNFA  fall_ok_n fsel_b fns1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFB  fns1      fseln  vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* arrived = nor(row_ok_n, fall_ok_n)
XPDN1 arm       row_ok_n  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPDN2 arrived   fall_ok_n arm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNDN1 arrived   row_ok_n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDN2 arrived   fall_ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wl_en = wl_on and arrived and not ended
* set_n and hold_n both enter, so the wordline starts to close one stage
* after the tap and the latch keeps it closed. hold_n is ended's complement
* while wl_on is high. Their PFETs are wide because they end the wordline.
* The XOR that forms launch in the controller holds the replica one gate
* behind the address, which gives part of the decode margin.
XPEA  wl_en_n wl_on   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPEB  wl_en_n arrived vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPEC  wl_en_n hold_n  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPED  wl_en_n set_n   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNEA  wl_en_n wl_on   wes1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNEB  wes1    arrived wes2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNEC  wes2    hold_n  wes3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNED  wes3    set_n   vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 16 row gates and 45 um of wire, about 45 fF
XPEO  wl_en wl_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNEO  wl_en wl_en_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense delay
* The fast tap is a copy of wl_en taken ahead of the line driver, gated by
* read_fast, so the wordline stays open for this NOR, the AOI, the wl_en
* gate and the driver's edge. Its two series PFETs slow it where the kit's
* PFETs are slow, as they slow wl_en itself. Started from wl_en the wordline
* stayed open 0.36 ns at tt, and the half-selected bitlines fell 1.34 V.
XPWE early_m     wl_en_n     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPWF wl_en_early read_fast_n early_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNWE wl_en_early wl_en_n     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNWF wl_en_early read_fast_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low-voltage delay, five stages from wl_en_n
* The first is a NOR with mode_b, so the chain stays still in fast mode, and
* the five leave room for a read assist at 0.7 of the cell current where the
* cell is weakest against them.
XPL10 sl0_m wl_en_n vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL15 sl1   mode_b  sl0_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL10 sl1   wl_en_n vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL15 sl1   mode_b  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL12 sl2 sl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL12 sl2 sl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL13 sl3 sl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL13 sl3 sl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL14 sl4 sl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL14 sl4 sl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL16 sl5 sl4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL16 sl5 sl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read enables of each mode, settled long before wl_en
XPMB mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNMB mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRF1 read_fast_n sense_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRF2 read_fast_n mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRF1 read_fast_n sense_on rfs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRF2 rfs mode_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRL1 read_low_n sense_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRL2 read_low_n mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRL1 read_low_n sense_on rls vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRL2 rls mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRL3 read_low read_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRL3 read_low read_low_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write delay from wd_en, long channels
* It covers the bitline pull-down and the flip of the slowest cell, at fs,
* -40 C, 1.45 V, where an inverter chain runs shortest against the cell.
XPW1 sw1 wd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNW1 sw1 wd_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPW2 sw2 sw1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNW2 sw2 sw1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* end of the wordline, a set-reset latch
* set_n = not (wl_en_early and wl_en or sl5 and read_low or sw2 and write_on),
* whose pull-up only releases the latch. The fast term also waits for wl_en
* itself, so the line swings fully before it is ended: at sf, -40 C the
* early copy alone ended it at 92% of vdd.
XPXA  aoi_a  wl_en_early vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPXG  aoi_a  wl_en       vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPXC  aoi_b  sl5         aoi_a  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPXD  aoi_b  read_low    aoi_a  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPXE  set_n  sw2         aoi_b  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPXF  set_n  write_on    aoi_b  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wl_en, the last to arrive, sits next to set_n
XNXG  set_n  wl_en       xs1    vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNXA  xs1    wl_en_early vss    vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNXC  set_n  sl5         xs2    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNXD  xs2    read_low    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNXE  set_n  sw2         xs3    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNXF  xs3    write_on    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ended = nand(set_n, hold_n), hold_n = nand(ended, wl_on)
* The latch holds ended after wl_en and the chain behind it fall, so the
* ending wordline neither ends sae nor opens itself again. wl_on falling
* clears it.
XPQA  ended  set_n  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQB  ended  hold_n vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQA  ended  set_n  qs1   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQB  qs1    hold_n vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPHA  hold_n ended  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPHB  hold_n wl_on  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNHA  hold_n ended  hs1   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNHB  hs1    wl_on  vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sae follows ended by about the wl_en driver, NAND3 and wordline driver
* that take the wordline down, so the wordline has closed when sae fires
XPG1 sg1 ended vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNG1 sg1 ended vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG2 sg2 sg1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNG2 sg2 sg1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG3 sg3 sg2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNG3 sg3 sg2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG4 sg4 sg3   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNG4 sg4 sg3   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sae = sg4 and sense_on
XPAA sae_n sg4      vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAB sae_n sense_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAA sae_n sg4      sas1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAB sas1  sense_on vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the eight local sense buffers and the line across 16 columns
XPAO sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAO sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wd_en = wl_en and write_on
XPWA wd_en_n wl_en    vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWC wd_en_n write_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNWA wd_en_n wl_en    wws  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNWC wws     write_on vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives eight write-driver enables (4 um of gate each) and the line, about 65 fF
XPWO wd_en wd_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWO wd_en wd_en_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre_n = pre_off or wl_en
XPOA pon  pre_off vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOB pre  wl_en  pon  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNOA pre  pre_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNOB pre  wl_en  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives 48 precharge gates, 34 um of PFET, and the line, about 70 fF
XPPO pre_n pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNPO pre_n pre vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends timing_chain
