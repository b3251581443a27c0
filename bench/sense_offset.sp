sense_offset: sense amplifier input offset from one staircase transient
* -----------------------------------------------------------------------------
* sense_offset.sp  Sense amplifier offset by input staircase
* -----------------------------------------------------------------------------

.param vdd=1.8 mode=0

* -----------------------------------------------------------------------------
* Staircase
* -----------------------------------------------------------------------------

.param period=6n steps=121 first=-60m stride=1m common=40m
.param t_dev=1.5n t_fire=4.4n t_close=5.8n edge=100p
.csparam period={period} steps={steps} t_dev={t_dev} t_fire={t_fire}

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

Vpre pre_src 0 PULSE(0 {vdd} {t_dev} {edge} {edge} {period-t_dev-edge} {period})
Xpre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_2

Vsae sae_src 0 PULSE(0 {vdd} {t_fire} {edge} {edge} {t_close-t_fire-edge} {period})
Xsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
* other seven amplifiers on sae and the wire across the slices
Csae sae vss 70f

* -----------------------------------------------------------------------------
* Input split
* -----------------------------------------------------------------------------

* develop is 0 to 1 while the split is applied, the step size changes while it is 0
Vdev develop 0 PULSE(0 1 {t_dev} {edge} {edge} {t_close-t_dev} {period})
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
let stop = period*steps + t_dev
tran 20p $&stop 0 200p

let supply = v(vdd)[0]
let level = 0.1*supply
let diff = v(dl) - v(dlb)
let split = vector(steps)
let bit = vector(steps)

* split at sae rising through 10 %, decision held into the next precharge
let k = 0
while k < steps
  let t0 = k*period + t_fire
  let t1 = t0 + 1n
  let below = (time ge t0)*(time lt t1)*(v(sae) lt level)
  let i1 = floor(mean(time lt t0)*length(time) + mean(below)*length(time) + 0.5)
  let i0 = i1 - 1
  let frac = (level - v(sae)[i0])/(v(sae)[i1] - v(sae)[i0])
  let split[k] = diff[i0] + frac*(diff[i1] - diff[i0])
  let tq = (k + 1)*period + t_dev - 0.1n
  let iq = floor(mean(time lt tq)*length(time) + 0.5)
  let bit[k] = v(dout)[iq]/supply
  let k = k + 1
end

* first step reading 1
let flip = -1
let undecided = 0
let k = 0
while k < steps
  if (bit[k] gt 0.2) and (bit[k] lt 0.8)
    let undecided = undecided + 1
  end
  if (flip lt 0) and (bit[k] gt 0.5)
    let flip = k
  end
  let k = k + 1
end
let late = 0
let k = flip + 2
while (flip gt 0) and (k lt steps)
  if bit[k] lt 0.5
    let late = late + 1
  end
  let k = k + 1
end

if undecided gt 0
  echo "sense_offset: dout undecided in $&undecided steps"
else
  if flip le 0
    echo "sense_offset: no flip between $&split[0] and $&split[steps-1] V"
  else
    if late gt 0
      echo "sense_offset: decision returns to 0 above the flip in $&late steps"
    else
      let offset = 500*(split[flip-1] + split[flip])
      echo "offset_mv = $&offset"
    end
  end
end
.endc

.end
