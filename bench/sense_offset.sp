sense_offset: sense amplifier input offset from one staircase transient
* -----------------------------------------------------------------------------
* sense_offset.sp  Sense amplifier offset by input staircase
* -----------------------------------------------------------------------------

.param vdd=1.8 mode=0

* -----------------------------------------------------------------------------
* Staircase
* -----------------------------------------------------------------------------

.param period=3.4n steps=121 first=-60m stride=1m common=40m
.param t_open=0.6n t_fire=1.6n t_close=3.0n edge=100p
.csparam period={period} steps={steps} t_fire={t_fire}

* -----------------------------------------------------------------------------
* Supplies and static controls
* -----------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

Vsel_on  sel_on_src  0 {vdd}
Rsel_on  sel_on_src  sel_on  1k
Vsel_off sel_off_src 0 0
Rsel_off sel_off_src sel_off 1k

* -----------------------------------------------------------------------------
* Clocks through kit buffers
* -----------------------------------------------------------------------------

Vpre pre_src 0 PULSE(0 {vdd} {t_open} {edge} {edge} {period-t_open-edge} {period})
Xpre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_2

Vsae sae_src 0 PULSE(0 {vdd} {t_fire} {edge} {edge} {t_close-t_fire-edge} {period})
Xsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
* other seven amplifiers on sae and the wire across the slices
Csae sae vss 60f

* -----------------------------------------------------------------------------
* Input split
* -----------------------------------------------------------------------------

* develop is 0 to 1 while the split is applied, the step size changes while it is 0
Vdev develop 0 PULSE(0 1 {t_open} {edge} {edge} {t_close-t_open} {period})
Bbl  bl_src  0 V = {vdd} - v(develop)*({common} - 0.5*({first} + {stride}*floor(time/{period})))
Bblb blb_src 0 V = {vdd} - v(develop)*({common} + 0.5*({first} + {stride}*floor(time/{period})))
Rbl  bl_src  bl  1k
Rblb blb_src blb 1k

* -----------------------------------------------------------------------------
* Column, selected leg
* -----------------------------------------------------------------------------

Cbl  bl  vss 30f
Cblb blb vss 30f
Xpc  bl blb pre_n vdd precharge
Xmux bl blb sel_on sel_off dl dlb vdd vss column_mux

* -----------------------------------------------------------------------------
* Column, deselected leg
* -----------------------------------------------------------------------------

Cbl2  bl2  vss 30f
Cblb2 blb2 vss 30f
Xpc2  bl2 blb2 pre_n vdd precharge
Xmux2 bl2 blb2 sel_off sel_on dl dlb vdd vss column_mux

* -----------------------------------------------------------------------------
* Data lines and amplifier
* -----------------------------------------------------------------------------

Cdl  dl  vss 20f
Cdlb dlb vss 20f
Xsa  dl dlb sae dout vdd vss sense_amp

* next stage, a kit buffer and its wire
Xload dout vss vss vdd vdd dout_load sky130_fd_sc_hd__buf_2
Cdout dout vss 10f

.ic v(xsa.hold)=0 v(xsa.hold_b)={vdd}

.control
save v(vdd) v(dl) v(dlb) v(sae) v(dout)
rusage time
let stop = period*steps
tran 10p $&stop
let supply = v(vdd)[0]
let diff = v(dl) - v(dlb)
let half = supply/2
let split = vector(steps)
let bit = vector(steps)
let k = 0
while k < steps
  let n = k + 1
  meas tran dk find diff when v(sae)=$&half rise=$&n
  let tk = period*(k+1) - 0.1e-9
  meas tran qk find v(dout) at=$&tk
  let split[k] = dk
  let bit[k] = qk/supply
  let k = k + 1
end
print split bit > sense_steps.txt
rusage time
.endc

.end
