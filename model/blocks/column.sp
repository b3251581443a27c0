model column: sense amplifier resolution at several sense-node splits
* -----------------------------------------------------------------------------
* column.sp  Slice reads with the wordline open for four durations
* -----------------------------------------------------------------------------
* Cycles 1 and 2 write 0 into row 0 and 1 into row 15. Cycle 3 reads row 0,
* so that dout starts low. Cycles 4 to 11 read rows 15 and 0 in turn, with
* the row open for gap1 to gap4 from the row edge, two reads at each, so
* that dout rises and falls on each split. As in the macro, the wordline
* closes before sae rises: sense_on rises with the row's closing edge, and
* sae follows through the chain's end latch and its sae delay. The
* wordlines come from the wordline driver. sae and wd_en come from the
* timing chain's own line drivers, with launch held high and wl_on falling
* in every cycle so that the end latch clears, and sae carries the rest of
* its line. dout carries the macro harness's load.

.include ../../circuit/column.spice

.param tedge=100p
.param t_data=0.2n  t_pre=0.5n  t_row=1.5n
.param t_close={per/2}  t_restore={per/2+0.5n}
.param tstop={cycles*per}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

* precharge off and wl_on high for the high phase of every cycle from cycle 1
Vs_pre  s_pre  0 PULSE(0 {vdd} {per+t_pre} {tedge} {tedge} {t_restore-t_pre-tedge} {per})
Vs_wlon s_wlon 0 PULSE(0 {vdd} {per+t_pre} {tedge} {tedge} {t_close-t_pre-tedge} {per})

* row 0: write in cycle 1, reads in cycles 3, 5, 7, 9 and 11
Vs_row0 s_row0 0 PWL(0 {vdd}
+ {1*per+t_row} {vdd} {1*per+t_row+tedge} 0 {1*per+t_close} 0 {1*per+t_close+tedge} {vdd}
+ {3*per+t_row} {vdd} {3*per+t_row+tedge} 0 {3*per+t_row+gap4} 0 {3*per+t_row+gap4+tedge} {vdd}
+ {5*per+t_row} {vdd} {5*per+t_row+tedge} 0 {5*per+t_row+gap1} 0 {5*per+t_row+gap1+tedge} {vdd}
+ {7*per+t_row} {vdd} {7*per+t_row+tedge} 0 {7*per+t_row+gap2} 0 {7*per+t_row+gap2+tedge} {vdd}
+ {9*per+t_row} {vdd} {9*per+t_row+tedge} 0 {9*per+t_row+gap3} 0 {9*per+t_row+gap3+tedge} {vdd}
+ {11*per+t_row} {vdd} {11*per+t_row+tedge} 0 {11*per+t_row+gap4} 0 {11*per+t_row+gap4+tedge} {vdd})

* row 15: write in cycle 2, reads in cycles 4, 6, 8 and 10
Vs_row15 s_row15 0 PWL(0 {vdd}
+ {2*per+t_row} {vdd} {2*per+t_row+tedge} 0 {2*per+t_close} 0 {2*per+t_close+tedge} {vdd}
+ {4*per+t_row} {vdd} {4*per+t_row+tedge} 0 {4*per+t_row+gap1} 0 {4*per+t_row+gap1+tedge} {vdd}
+ {6*per+t_row} {vdd} {6*per+t_row+tedge} 0 {6*per+t_row+gap2} 0 {6*per+t_row+gap2+tedge} {vdd}
+ {8*per+t_row} {vdd} {8*per+t_row+tedge} 0 {8*per+t_row+gap3} 0 {8*per+t_row+gap3+tedge} {vdd}
+ {10*per+t_row} {vdd} {10*per+t_row+tedge} 0 {10*per+t_row+gap4} 0 {10*per+t_row+gap4+tedge} {vdd})

* write phase in cycles 1 and 2, data 0 then 1
Vs_write s_write 0 PWL(0 0
+ {1*per+t_row} 0 {1*per+t_row+tedge} {vdd} {1*per+t_close} {vdd} {1*per+t_close+tedge} 0
+ {2*per+t_row} 0 {2*per+t_row+tedge} {vdd} {2*per+t_close} {vdd} {2*per+t_close+tedge} 0)
Vs_din s_din 0 PWL(0 0 {2*per+t_data} 0 {2*per+t_data+tedge} {vdd})

* sense phase in cycles 3 to 11, from the row's closing edge
Vs_sense s_sense 0 PWL(0 0
+ {3*per+t_row+gap4} 0 {3*per+t_row+gap4+tedge} {vdd} {3*per+t_close} {vdd} {3*per+t_close+tedge} 0
+ {4*per+t_row+gap1} 0 {4*per+t_row+gap1+tedge} {vdd} {4*per+t_close} {vdd} {4*per+t_close+tedge} 0
+ {5*per+t_row+gap1} 0 {5*per+t_row+gap1+tedge} {vdd} {5*per+t_close} {vdd} {5*per+t_close+tedge} 0
+ {6*per+t_row+gap2} 0 {6*per+t_row+gap2+tedge} {vdd} {6*per+t_close} {vdd} {6*per+t_close+tedge} 0
+ {7*per+t_row+gap2} 0 {7*per+t_row+gap2+tedge} {vdd} {7*per+t_close} {vdd} {7*per+t_close+tedge} 0
+ {8*per+t_row+gap3} 0 {8*per+t_row+gap3+tedge} {vdd} {8*per+t_close} {vdd} {8*per+t_close+tedge} 0
+ {9*per+t_row+gap3} 0 {9*per+t_row+gap3+tedge} {vdd} {9*per+t_close} {vdd} {9*per+t_close+tedge} 0
+ {10*per+t_row+gap4} 0 {10*per+t_row+gap4+tedge} {vdd} {10*per+t_close} {vdd} {10*per+t_close+tedge} 0
+ {11*per+t_row+gap4} 0 {11*per+t_row+gap4+tedge} {vdd} {11*per+t_close} {vdd} {11*per+t_close+tedge} 0)

* static levels: the slice's column selected, the neighbour's leg open
Vs_low  s_low  0 0
Vs_high s_high 0 {vdd}

* -----------------------------------------------------------------------------
* Input drivers
* -----------------------------------------------------------------------------

Xd_pre   s_pre   0 0 vbench vbench pre_n  sky130_fd_sc_hd__buf_8
Xd_wlon  s_wlon  0 0 vbench vbench wl_on  sky130_fd_sc_hd__buf_2
Xd_row0  s_row0  0 0 vbench vbench row_n0 sky130_fd_sc_hd__buf_1
Xd_row15 s_row15 0 0 vbench vbench row_n15 sky130_fd_sc_hd__buf_1
Xd_write s_write 0 0 vbench vbench write_on sky130_fd_sc_hd__buf_2
Xd_sense s_sense 0 0 vbench vbench sense_on sky130_fd_sc_hd__buf_2
Xd_on    s_high  0 0 vbench vbench on       sky130_fd_sc_hd__buf_2
Xd_din   s_din   0 0 vbench vbench din      sky130_fd_sc_hd__buf_2
Xd_sel   s_high  0 0 vbench vbench sel      sky130_fd_sc_hd__buf_4
Xd_seln  s_low   0 0 vbench vbench sel_n    sky130_fd_sc_hd__buf_4
Xd_low   s_low   0 0 vbench vbench low      sky130_fd_sc_hd__buf_2

* line drivers of sae and wd_en
* A kit buffer on sae gave resolution times up to 0.16 ns longer than the
* macro's at ss, -40 C, 1.45 V, as its high-threshold PFETs edge sae slower.
* The chain runs its fast sense delay in both modes, so that its end latch
* is set well before sense_on rises and sense_on alone times sae.
Xchain on on wl_on sense_on write_on low chain_pre chain_wl_en wd_en sae vdd 0 timing_chain

* -----------------------------------------------------------------------------
* Wordlines: driver, then the other 14 columns
* -----------------------------------------------------------------------------

Xwl0  row_n0  wl0  vdd 0 wordline_driver
Xwl15 row_n15 wl15 vdd 0 wordline_driver

Xrow0_0  vdd vdd wl0 vdd 0 bitcell
Xrow0_1  vdd vdd wl0 vdd 0 bitcell
Xrow0_2  vdd vdd wl0 vdd 0 bitcell
Xrow0_3  vdd vdd wl0 vdd 0 bitcell
Xrow0_4  vdd vdd wl0 vdd 0 bitcell
Xrow0_5  vdd vdd wl0 vdd 0 bitcell
Xrow0_6  vdd vdd wl0 vdd 0 bitcell
Xrow0_7  vdd vdd wl0 vdd 0 bitcell
Xrow0_8  vdd vdd wl0 vdd 0 bitcell
Xrow0_9  vdd vdd wl0 vdd 0 bitcell
Xrow0_10 vdd vdd wl0 vdd 0 bitcell
Xrow0_11 vdd vdd wl0 vdd 0 bitcell
Xrow0_12 vdd vdd wl0 vdd 0 bitcell
Xrow0_13 vdd vdd wl0 vdd 0 bitcell

Xrow15_0  vdd vdd wl15 vdd 0 bitcell
Xrow15_1  vdd vdd wl15 vdd 0 bitcell
Xrow15_2  vdd vdd wl15 vdd 0 bitcell
Xrow15_3  vdd vdd wl15 vdd 0 bitcell
Xrow15_4  vdd vdd wl15 vdd 0 bitcell
Xrow15_5  vdd vdd wl15 vdd 0 bitcell
Xrow15_6  vdd vdd wl15 vdd 0 bitcell
Xrow15_7  vdd vdd wl15 vdd 0 bitcell
Xrow15_8  vdd vdd wl15 vdd 0 bitcell
Xrow15_9  vdd vdd wl15 vdd 0 bitcell
Xrow15_10 vdd vdd wl15 vdd 0 bitcell
Xrow15_11 vdd vdd wl15 vdd 0 bitcell
Xrow15_12 vdd vdd wl15 vdd 0 bitcell
Xrow15_13 vdd vdd wl15 vdd 0 bitcell

* seven more slices from their extraction and seven schematic columns
CWWL0  wl0  0 {7*c_wl_wire+7*1.8f}
CWWL15 wl15 0 {7*c_wl_wire+7*1.8f}

* -----------------------------------------------------------------------------
* Slice and neighbouring column
* -----------------------------------------------------------------------------

Xdut wl0 low low low low low low low low low low low low low low wl15
+ pre_n sel sel_n dl dlb din wd_en sae dout vdd 0 column_slice
Xnext wl0 low low low low low low low low low low low low low low wl15
+ pre_n sel_n sel dl dlb vdd 0 column

* -----------------------------------------------------------------------------
* Rest of the sae line: seven sense amplifiers and wire
* -----------------------------------------------------------------------------

Xsense1 vdd vdd sae pre_n out1 vdd 0 sense_amp
Xsense2 vdd vdd sae pre_n out2 vdd 0 sense_amp
Xsense3 vdd vdd sae pre_n out3 vdd 0 sense_amp
Xsense4 vdd vdd sae pre_n out4 vdd 0 sense_amp
Xsense5 vdd vdd sae pre_n out5 vdd 0 sense_amp
Xsense6 vdd vdd sae pre_n out6 vdd 0 sense_amp
Xsense7 vdd vdd sae pre_n out7 vdd 0 sense_amp
CWSAE sae 0 {7*c_sae_wire+5f}

* -----------------------------------------------------------------------------
* Output load, as in the macro harness
* -----------------------------------------------------------------------------

Xload dout 0 0 vbench vbench next sky130_fd_sc_hd__buf_1
Cdout dout 0 10f

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* The 1 ns print step caps the internal step in the idle phases. Pulses put
* a breakpoint every 0.004 periods from the row edge of each read for
* pace_span, past the slowest dout. Against 0.002 periods, the step of
* read_access, splits and delays moved by 3 mV and 1 ps or less at tt in the
* deck's earlier form, with every row open to the falling edge.
.param pace_step={0.004*per}  pace_count={floor(pace_span/(4*pace_step))}
.param pace_start={t_row-0.1n}
Vpace3  pace3  0      PULSE(0 1m {3*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace4  pace4  pace3  PULSE(0 1m {4*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace5  pace5  pace4  PULSE(0 1m {5*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace6  pace6  pace5  PULSE(0 1m {6*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace7  pace7  pace6  PULSE(0 1m {7*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace8  pace8  pace7  PULSE(0 1m {8*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace9  pace9  pace8  PULSE(0 1m {9*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace10 pace10 pace9  PULSE(0 1m {10*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace11 pace   pace10 PULSE(0 1m {11*per+pace_start} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Rpace   pace   0      1k

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.option bypass=1 klu
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(wl0) v(wl15) v(sae) v(dl) v(dlb) v(dout) v(xdut.xsense_sense)
+ v(xdut.xsense_sense_b) v(xdut.xsense_iso)
run
let vdd = v(vdd)
let wl0 = v(wl0)
let wl15 = v(wl15)
let sae = v(sae)
let dl = v(dl)
let dlb = v(dlb)
let dout = v(dout)
let sense = v(xdut.xsense_sense)
let sense_b = v(xdut.xsense_sense_b)
let iso = v(xdut.xsense_iso)
wrdata column.txt vdd wl0 wl15 sae dl dlb dout sense sense_b iso
.endc
.end
