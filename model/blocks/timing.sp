model timing: replica and sense chain of the timing chain
* -----------------------------------------------------------------------------
* timing.sp  Timing chain from launch to wl_en, sae and the wordline end
* -----------------------------------------------------------------------------
* Two reads, then a write. Launch and the phases come from buf_2 cells, the
* routed controller's output port buffers, which the model bench checks.
* wl_on falls in every cycle, so the chain's end latch is cleared between
* accesses as in the macro. Each line carries what it carries in the macro:
* the decoder and wordline drivers on wl_en, and the sense amplifiers,
* precharge and write drivers of 16 columns with their wire. chain_mode
* selects the sense chain independently of the corner's mode.

.param tedge=100p
.param t_start=2n
.param tstop={t_start+2.5*per}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

* launch and the phases rise together and fall at half period, sense_on in
* the two reads and write_on in the write
Vs_phase s_phase 0 PULSE(0 {vdd} {t_start} {tedge} {tedge} {per/2-tedge} {per})
Vs_read  s_read  0 PULSE(0 {vdd} {t_start} {tedge} {tedge} {per/2-tedge} {per} 2)
Vs_write s_write 0 PULSE(0 {vdd} {t_start+2*per} {tedge} {tedge} {per/2-tedge} {per} 1)
Vs_low   s_low   0 0
Vs_mode  s_mode  0 {chain_mode*vdd}

* -----------------------------------------------------------------------------
* Input drivers
* -----------------------------------------------------------------------------

Xd_launch   s_phase 0 0 vbench vbench launch   sky130_fd_sc_hd__buf_2
Xd_pre_off  s_phase 0 0 vbench vbench pre_off  sky130_fd_sc_hd__buf_2
Xd_wl_on    s_phase 0 0 vbench vbench wl_on    sky130_fd_sc_hd__buf_2
Xd_sense_on s_read  0 0 vbench vbench sense_on sky130_fd_sc_hd__buf_2
Xd_write_on s_write 0 0 vbench vbench write_on sky130_fd_sc_hd__buf_2
Xd_mode     s_mode  0 0 vbench vbench mode     sky130_fd_sc_hd__buf_2
Xd_row      s_low   0 0 vbench vbench row      sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Timing chain
* -----------------------------------------------------------------------------

Xtiming launch pre_off wl_on sense_on write_on mode pre_n wl_en wd_en sae vdd 0 timing_chain

* wires from the controller, as in the macro top
CWPOFF pre_off  0 3f
CWWLON wl_on    0 3f
CWSON  sense_on 0 3f
CWWON  write_on 0 3f

* -----------------------------------------------------------------------------
* wl_en load: decoder and wordline drivers, row 0 selected
* -----------------------------------------------------------------------------

Xdecode row row row row wl_en row_n0 row_n1 row_n2 row_n3 row_n4 row_n5 row_n6 row_n7
+ row_n8 row_n9 row_n10 row_n11 row_n12 row_n13 row_n14 row_n15 vdd 0 row_decoder
Xwl0  row_n0  wl0  vdd 0 wordline_driver
Xwl1  row_n1  wl1  vdd 0 wordline_driver
Xwl2  row_n2  wl2  vdd 0 wordline_driver
Xwl3  row_n3  wl3  vdd 0 wordline_driver
Xwl4  row_n4  wl4  vdd 0 wordline_driver
Xwl5  row_n5  wl5  vdd 0 wordline_driver
Xwl6  row_n6  wl6  vdd 0 wordline_driver
Xwl7  row_n7  wl7  vdd 0 wordline_driver
Xwl8  row_n8  wl8  vdd 0 wordline_driver
Xwl9  row_n9  wl9  vdd 0 wordline_driver
Xwl10 row_n10 wl10 vdd 0 wordline_driver
Xwl11 row_n11 wl11 vdd 0 wordline_driver
Xwl12 row_n12 wl12 vdd 0 wordline_driver
Xwl13 row_n13 wl13 vdd 0 wordline_driver
Xwl14 row_n14 wl14 vdd 0 wordline_driver
Xwl15 row_n15 wl15 vdd 0 wordline_driver

* -----------------------------------------------------------------------------
* sae load: eight sense amplifiers on precharged data lines
* -----------------------------------------------------------------------------

Xsense0 vdd vdd sae pre_n dout0 vdd 0 sense_amp
Xsense1 vdd vdd sae pre_n dout1 vdd 0 sense_amp
Xsense2 vdd vdd sae pre_n dout2 vdd 0 sense_amp
Xsense3 vdd vdd sae pre_n dout3 vdd 0 sense_amp
Xsense4 vdd vdd sae pre_n dout4 vdd 0 sense_amp
Xsense5 vdd vdd sae pre_n dout5 vdd 0 sense_amp
Xsense6 vdd vdd sae pre_n dout6 vdd 0 sense_amp
Xsense7 vdd vdd sae pre_n dout7 vdd 0 sense_amp

* -----------------------------------------------------------------------------
* pre_n load: precharge of 16 columns
* -----------------------------------------------------------------------------

Xpre0  vdd vdd pre_n vdd precharge
Xpre1  vdd vdd pre_n vdd precharge
Xpre2  vdd vdd pre_n vdd precharge
Xpre3  vdd vdd pre_n vdd precharge
Xpre4  vdd vdd pre_n vdd precharge
Xpre5  vdd vdd pre_n vdd precharge
Xpre6  vdd vdd pre_n vdd precharge
Xpre7  vdd vdd pre_n vdd precharge
Xpre8  vdd vdd pre_n vdd precharge
Xpre9  vdd vdd pre_n vdd precharge
Xpre10 vdd vdd pre_n vdd precharge
Xpre11 vdd vdd pre_n vdd precharge
Xpre12 vdd vdd pre_n vdd precharge
Xpre13 vdd vdd pre_n vdd precharge
Xpre14 vdd vdd pre_n vdd precharge
Xpre15 vdd vdd pre_n vdd precharge

* -----------------------------------------------------------------------------
* wd_en load: eight write drivers
* -----------------------------------------------------------------------------

Xwrite0 row wd_en vdd vdd vdd 0 write_driver
Xwrite1 row wd_en vdd vdd vdd 0 write_driver
Xwrite2 row wd_en vdd vdd vdd 0 write_driver
Xwrite3 row wd_en vdd vdd vdd 0 write_driver
Xwrite4 row wd_en vdd vdd vdd 0 write_driver
Xwrite5 row wd_en vdd vdd vdd 0 write_driver
Xwrite6 row wd_en vdd vdd vdd 0 write_driver
Xwrite7 row wd_en vdd vdd vdd 0 write_driver

* -----------------------------------------------------------------------------
* Line wire
* -----------------------------------------------------------------------------

* The slices' share comes from their extraction. The eight schematic columns
* add 1 fF each on pre_n (circuit/column.spice), and the macro top 5 fF on
* each line.
CWSAE  sae   0 {8*c_sae_wire+5f}
CWPRE  pre_n 0 {8*c_pre_wire+8f+5f}
CWWDEN wd_en 0 {8*c_wd_wire+5f}

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* A breakpoint every 0.004 periods for 30% of a period from each launch.
* Against 0.002 periods, the step of read_access, the read delays moved by
* 3 ps or less at tt.
.param pace_step={0.004*per}  pace_count={floor(0.3*per/(4*pace_step))}
Vpace1 pace1 0     PULSE(0 1m {t_start-0.1n} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace2 pace2 pace1 PULSE(0 1m {t_start+per-0.1n} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace3 pace  pace2 PULSE(0 1m {t_start+2*per-0.1n} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Rpace  pace  0     1k

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.option bypass=1 klu
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(launch) v(wl_en) v(sae) v(wd_en) v(pre_n)
run
let vdd = v(vdd)
let launch = v(launch)
let wl_en = v(wl_en)
let sae = v(sae)
let wd_en = v(wd_en)
let pre_n = v(pre_n)
wrdata timing.txt vdd launch wl_en sae wd_en pre_n
.endc
.end
