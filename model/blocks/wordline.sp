model wordline: decoder and wordline driver from wl_en to the wordline
* -----------------------------------------------------------------------------
* wordline.sp  Row decoder and wordline driver, wl_en to wordline
* -----------------------------------------------------------------------------
* Row 0 is selected and wl_en opens and closes it twice. wl_en comes from
* the timing chain's own driver, with launch held high so that wl_on times
* both its edges. The wordline carries the access devices of 16 columns and
* their wire.

.include ../../circuit/bitcell.spice

.param tedge=100p
.param t_start=2n
.param tstop={t_start+1.8*per}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* -----------------------------------------------------------------------------
* Sources and drivers
* -----------------------------------------------------------------------------

Vs_phase s_phase 0 PULSE(0 {vdd} {t_start} {tedge} {tedge} {per/2-tedge} {per})
Vs_low   s_low   0 0
Vs_high  s_high  0 {vdd}

Xd_wl_on s_phase 0 0 vbench vbench wl_on sky130_fd_sc_hd__buf_2
Xd_on    s_high  0 0 vbench vbench on    sky130_fd_sc_hd__buf_2
Xd_row   s_low   0 0 vbench vbench row   sky130_fd_sc_hd__buf_2
Xd_low   s_low   0 0 vbench vbench low   sky130_fd_sc_hd__buf_2

Xchain on on wl_on low low low chain_pre wl_en chain_wd_en chain_sae vdd 0 timing_chain

* -----------------------------------------------------------------------------
* Decoder and wordline drivers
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
* Wordline load: one cell of each column on precharged bitlines
* -----------------------------------------------------------------------------

Xcell0  vdd vdd wl0 vdd 0 bitcell
Xcell1  vdd vdd wl0 vdd 0 bitcell
Xcell2  vdd vdd wl0 vdd 0 bitcell
Xcell3  vdd vdd wl0 vdd 0 bitcell
Xcell4  vdd vdd wl0 vdd 0 bitcell
Xcell5  vdd vdd wl0 vdd 0 bitcell
Xcell6  vdd vdd wl0 vdd 0 bitcell
Xcell7  vdd vdd wl0 vdd 0 bitcell
Xcell8  vdd vdd wl0 vdd 0 bitcell
Xcell9  vdd vdd wl0 vdd 0 bitcell
Xcell10 vdd vdd wl0 vdd 0 bitcell
Xcell11 vdd vdd wl0 vdd 0 bitcell
Xcell12 vdd vdd wl0 vdd 0 bitcell
Xcell13 vdd vdd wl0 vdd 0 bitcell
Xcell14 vdd vdd wl0 vdd 0 bitcell
Xcell15 vdd vdd wl0 vdd 0 bitcell

* cells hold a checkerboard, as after a write
.ic v(xcell0.q)=0  v(xcell1.q)={vdd}  v(xcell2.q)=0  v(xcell3.q)={vdd}
.ic v(xcell4.q)=0  v(xcell5.q)={vdd}  v(xcell6.q)=0  v(xcell7.q)={vdd}
.ic v(xcell8.q)=0  v(xcell9.q)={vdd}  v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}
.ic v(xcell0.qb)={vdd}  v(xcell1.qb)=0  v(xcell2.qb)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.qb)={vdd}  v(xcell5.qb)=0  v(xcell6.qb)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.qb)={vdd}  v(xcell9.qb)=0  v(xcell10.qb)={vdd} v(xcell11.qb)=0
.ic v(xcell12.qb)={vdd} v(xcell13.qb)=0 v(xcell14.qb)={vdd} v(xcell15.qb)=0

* Wire of the eight slices from their extraction, and 1.8 fF for each
* schematic column (circuit/column.spice).
CWWL0 wl0 0 {8*c_wl_wire+8*1.8f}

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* A breakpoint every 0.004 periods for 10% of a period from each wl_en edge.
* Against 0.002 periods, the step of read_access, the delays moved by 3 ps
* or less at tt.
.param pace_step={0.004*per}  pace_count={floor(0.1*per/(4*pace_step))}
Vpace1 pace1 0     PULSE(0 1m {t_start-0.1n} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace2 pace2 pace1 PULSE(0 1m {t_start+0.5*per-0.1n} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace3 pace3 pace2 PULSE(0 1m {t_start+per-0.1n} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Vpace4 pace  pace3 PULSE(0 1m {t_start+1.5*per-0.1n} {pace_step} {pace_step} {pace_step} {4*pace_step} {pace_count})
Rpace  pace  0     1k

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.option bypass=1 klu
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(wl_en) v(wl0)
run
let vdd = v(vdd)
let wl_en = v(wl_en)
let wl0 = v(wl0)
wrdata wordline.txt vdd wl_en wl0
.endc
.end
