slice_read: nearest and farthest cells of the column slice written and read back
* -----------------------------------------------------------------------------
* slice_read.sp  Write and read rows 0 and 15 of the slice
* -----------------------------------------------------------------------------
* Cycles of 20 ns, as in low-voltage mode. Cycle 0 only precharges, then
* rows 0 and 15 are written with 0 and 1, read, written with 1 and 0 and
* read again (row 15 first, so that dout changes on the last three reads).
* Every figure is taken from port nets, so the same deck runs on the
* extracted slice. measure/slice.py judges the table that it writes.

.param vdd=1.8

* The neighbour needs column.spice. On the schematic the slice brings the
* same subcircuits, and ngspice warns and keeps the first copy.
.include ../circuit/column.spice

* solver, as in the macro benches
.option bypass=1 klu

* -----------------------------------------------------------------------------
* Cycle timing
* -----------------------------------------------------------------------------

* Offsets within a cycle. The wordline opens about 1.5 ns into the cycle, as
* in the macro at 1.45 V. sae follows it by 1.0 ns at every corner, a little
* under the shortest gap of the low-voltage sense chain (1.06 ns at ff, 85 C),
* so the slow corners get less split here than in the macro. Precharge
* returns only after the wordline has closed.
.param per=20n  tedge=100p
.param t_data=0.2n  t_pre=0.4n  t_word=1.4n  t_sense=2.4n
.param t_close=10.4n  t_restore=10.8n
.param cycles=9
.param tstop={cycles*per}
.csparam tstop={tstop}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vss  vss  0 0

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

* precharge off for the high phase of every cycle from cycle 1
Vpre   s_pre   0 PULSE(0 {vdd} {per+t_pre} {tedge} {tedge} {t_restore-t_pre-tedge} {per})

* row 0: write in cycles 1 and 5, read in cycles 3 and 8
Vwl0   s_wl0   0 PWL(0 0
+ {1*per+t_word} 0 {1*per+t_word+tedge} {vdd} {1*per+t_close} {vdd} {1*per+t_close+tedge} 0
+ {3*per+t_word} 0 {3*per+t_word+tedge} {vdd} {3*per+t_close} {vdd} {3*per+t_close+tedge} 0
+ {5*per+t_word} 0 {5*per+t_word+tedge} {vdd} {5*per+t_close} {vdd} {5*per+t_close+tedge} 0
+ {8*per+t_word} 0 {8*per+t_word+tedge} {vdd} {8*per+t_close} {vdd} {8*per+t_close+tedge} 0)

* row 15: write in cycles 2 and 6, read in cycles 4 and 7
Vwl15  s_wl15  0 PWL(0 0
+ {2*per+t_word} 0 {2*per+t_word+tedge} {vdd} {2*per+t_close} {vdd} {2*per+t_close+tedge} 0
+ {4*per+t_word} 0 {4*per+t_word+tedge} {vdd} {4*per+t_close} {vdd} {4*per+t_close+tedge} 0
+ {6*per+t_word} 0 {6*per+t_word+tedge} {vdd} {6*per+t_close} {vdd} {6*per+t_close+tedge} 0
+ {7*per+t_word} 0 {7*per+t_word+tedge} {vdd} {7*per+t_close} {vdd} {7*per+t_close+tedge} 0)

* write enable with the wordline, as wd_en follows wl_en
Vwd    s_wd    0 PWL(0 0
+ {1*per+t_word} 0 {1*per+t_word+tedge} {vdd} {1*per+t_close} {vdd} {1*per+t_close+tedge} 0
+ {2*per+t_word} 0 {2*per+t_word+tedge} {vdd} {2*per+t_close} {vdd} {2*per+t_close+tedge} 0
+ {5*per+t_word} 0 {5*per+t_word+tedge} {vdd} {5*per+t_close} {vdd} {5*per+t_close+tedge} 0
+ {6*per+t_word} 0 {6*per+t_word+tedge} {vdd} {6*per+t_close} {vdd} {6*per+t_close+tedge} 0)

* sense enable in the read cycles
Vsae   s_sae   0 PWL(0 0
+ {3*per+t_sense} 0 {3*per+t_sense+tedge} {vdd} {3*per+t_close} {vdd} {3*per+t_close+tedge} 0
+ {4*per+t_sense} 0 {4*per+t_sense+tedge} {vdd} {4*per+t_close} {vdd} {4*per+t_close+tedge} 0
+ {7*per+t_sense} 0 {7*per+t_sense+tedge} {vdd} {7*per+t_close} {vdd} {7*per+t_close+tedge} 0
+ {8*per+t_sense} 0 {8*per+t_sense+tedge} {vdd} {8*per+t_close} {vdd} {8*per+t_close+tedge} 0)

* write data 0, 1, 1, 0 for cycles 1, 2, 5 and 6
Vdin   s_din   0 PWL(0 0
+ {2*per+t_data} 0 {2*per+t_data+tedge} {vdd} {6*per+t_data} {vdd} {6*per+t_data+tedge} 0)

* static levels: drawn column selected, neighbour deselected, idle rows low
Vsel   s_sel   0 {vdd}
Vseln  s_seln  0 0
Vlow   s_low   0 0

* -----------------------------------------------------------------------------
* Input drivers
* -----------------------------------------------------------------------------

Rpre   s_pre   i_pre   1k
Rwl0   s_wl0   i_wl0   1k
Rwl15  s_wl15  i_wl15  1k
Rwd    s_wd    i_wd    1k
Rsae   s_sae   i_sae   1k
Rdin   s_din   i_din   1k
Rsel   s_sel   i_sel   1k
Rseln  s_seln  i_seln  1k
Rlow   s_low   i_low   1k

Xd_pre   i_pre   vss vss vdd vdd pre_n  sky130_fd_sc_hd__buf_8
Xd_wl0   i_wl0   vss vss vdd vdd wl0    sky130_fd_sc_hd__buf_8
Xd_wl15  i_wl15  vss vss vdd vdd wl15   sky130_fd_sc_hd__buf_8
Xd_wd    i_wd    vss vss vdd vdd wd_en  sky130_fd_sc_hd__buf_4
Xd_sae   i_sae   vss vss vdd vdd sae    sky130_fd_sc_hd__buf_4
Xd_din   i_din   vss vss vdd vdd din    sky130_fd_sc_hd__buf_2
Xd_sel   i_sel   vss vss vdd vdd sel    sky130_fd_sc_hd__buf_4
Xd_seln  i_seln  vss vss vdd vdd sel_n  sky130_fd_sc_hd__buf_4
Xd_low   i_low   vss vss vdd vdd low    sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Shared lines
* -----------------------------------------------------------------------------

* The rest of each line in the macro: the other 15 columns or 7 slices and
* the wire, from the line loads in circuit/ less this column and its neighbour
Cwl0   wl0    vss 60f
Cwl15  wl15   vss 60f
Cpre   pre_n  vss 65f
Csae   sae    vss 55f
Cwd    wd_en  vss 58f
Csel   sel    vss 55f
Cseln  sel_n  vss 55f
Cdin   din    vss 8f

* -----------------------------------------------------------------------------
* Slice and neighbouring column
* -----------------------------------------------------------------------------

Xdut wl0 low low low low low low low low low low low low low low wl15
+ pre_n sel sel_n dl dlb din wd_en sae dout vdd vss column_slice

* The neighbour's leg is off, as in a read of the drawn column, and its rows
* stay closed. It loads dl and dlb with its mux leg and bitlines.
Xnext low low low low low low low low low low low low low low low low
+ pre_n sel_n sel dl dlb vdd vss column

* -----------------------------------------------------------------------------
* Output load
* -----------------------------------------------------------------------------

Xload  dout vss vss vdd vdd next sky130_fd_sc_hd__buf_2
Cdout  dout vss 10f

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* The print step of 1 ns also caps the internal step, which is enough where
* only bits are judged. In each read these pulses put breakpoints every 10 ps
* for 4.6 ns from the wordline edge, past the slowest dout of the extracted
* slice (2.7 ns after the wordline at ss, -40 C). Against a 10 ps cap over
* the whole run, the figures moved by 1 ps and 1 mV there.
.param pace_start={t_word-0.1n}  pace_count=115
Vpace3 pace3 0     PULSE(0 1m {3*per+pace_start} 10p 10p 10p 40p {pace_count})
Vpace4 pace4 pace3 PULSE(0 1m {4*per+pace_start} 10p 10p 10p 40p {pace_count})
Vpace7 pace7 pace4 PULSE(0 1m {7*per+pace_start} 10p 10p 10p 40p {pace_count})
Vpace8 pace  pace7 PULSE(0 1m {8*per+pace_start} 10p 10p 10p 40p {pace_count})
Rpace  pace  0     1k

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(wl0) v(wl15) v(wd_en) v(sae) v(din) v(dl) v(dlb) v(dout)
tran 1n $&tstop
rusage time space
let vdd = v(vdd)
let wl0 = v(wl0)
let wl15 = v(wl15)
let wd_en = v(wd_en)
let sae = v(sae)
let din = v(din)
let dl = v(dl)
let dlb = v(dlb)
let dout = v(dout)
wrdata waves.txt vdd wl0 wl15 wd_en sae din dl dlb dout
.endc

.end
