sense_offset: sense amplifier input offset from one staircase transient
* -----------------------------------------------------------------------------
* sense_offset.sp  Sense amplifier offset by input staircase
* -----------------------------------------------------------------------------

.param vdd=1.8 mode=0

* -----------------------------------------------------------------------------
* Staircase
* -----------------------------------------------------------------------------

* Each step precharges, applies a split, fires sae and keeps dout until the
* next precharge. The split dl - dlb runs from first in stride increments, and
* a positive offset_mv means dl must exceed dlb by that much to read 1.
.param steps=91  first=-45m  stride=1m  common=40m
.param period=5n  t_dev=1.2n  t_fire=3.4n  t_close=4.8n  edge=100p
.csparam steps={steps} first={first} stride={stride}
.csparam period={period} t_dev={t_dev} t_fire={t_fire}

* -----------------------------------------------------------------------------
* Supplies and static selects
* -----------------------------------------------------------------------------

Vdd      vdd         0 {vdd}
Vss      vss         0 0

Vsel_on  sel_on_src  0 {vdd}
Rsel_on  sel_on_src  sel_on  1k
Vsel_off sel_off_src 0 0
Rsel_off sel_off_src sel_off 1k

* -----------------------------------------------------------------------------
* Precharge and sense enable
* -----------------------------------------------------------------------------

Vpre pre_src 0 PULSE(0 {vdd} {t_dev} {edge} {edge} {period-t_dev-edge} {period})
Rpre pre_src pre_n 1k

Vsae sae_src 0 PULSE(0 {vdd} {t_fire} {edge} {edge} {t_close-t_fire-edge} {period})
Xsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
* seven more amplifiers at about 8 fF and 15 fF of wire
Csae sae vss 70f

* -----------------------------------------------------------------------------
* Split sources
* -----------------------------------------------------------------------------

* The step count advances while develop is low, so the bitline sources move
* only through the develop edges.
Vdev develop 0 PULSE(0 1 {t_dev} {edge} {edge} {t_close-t_dev} {period})
Bbl  bl_src  0 V = {vdd} - v(develop)*({common} - 0.5*({first} + {stride}*floor(time/{period})))
Bblb blb_src 0 V = {vdd} - v(develop)*({common} + 0.5*({first} + {stride}*floor(time/{period})))
Rbl  bl_src  bl  1k
Rblb blb_src blb 1k

* -----------------------------------------------------------------------------
* Selected column
* -----------------------------------------------------------------------------

Cbl   bl  vss 30f
Cblb  blb vss 30f
Xpc   bl  blb pre_n vdd precharge
Xmux  bl  blb sel_on sel_off dl dlb vdd vss column_mux

* -----------------------------------------------------------------------------
* Deselected column
* -----------------------------------------------------------------------------

Cbl2  bl2  vss 30f
Cblb2 blb2 vss 30f
Xpc2  bl2  blb2 pre_n vdd precharge
Xmux2 bl2  blb2 sel_off sel_on dl dlb vdd vss column_mux

* -----------------------------------------------------------------------------
* Data lines, amplifier and load
* -----------------------------------------------------------------------------

Cdl   dl  vss 20f
Cdlb  dlb vss 20f
Xsa   dl  dlb sae dout vdd vss sense_amp

Xload dout vss vss vdd vdd dout_load sky130_fd_sc_hd__buf_2
Cdout dout vss 10f

* dout starts low
.ic v(xsa.hold)=0 v(xsa.hold_b)={vdd}

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* Breakpoints every 50 ps while the latch resolves. Without them the step
* control strides across the decision and flips steps near the offset.
Vpace pace 0 PWL(0 0 {t_fire} 0 {t_fire+50p} 1m {t_fire+100p} 0 {t_fire+150p} 1m
+ {t_fire+200p} 0 {t_fire+250p} 1m {t_fire+300p} 0 {t_fire+350p} 1m {t_fire+400p} 0
+ {t_fire+450p} 1m {t_fire+500p} 0 {t_fire+550p} 1m {t_fire+600p} 0
+ {t_fire+650p} 1m {t_fire+700p} 0 {t_fire+750p} 1m {t_fire+800p} 0 {period} 0) r=0
Rpace pace 0 1k

.control
save v(vdd) v(dl) v(dlb) v(sae) v(dout)
let stop = period*steps + t_dev
tran 20p $&stop 0 200p

let supply = v(vdd)[0]
let level = 0.1*supply
let diff = v(dl) - v(dlb)
let split = vector(steps)
let bit = vector(steps)
let drift = 0
let missing = 0

* split as sae rises through 10 %, decision during the next precharge
let k = 0
while k < steps
  let t0 = k*period + t_fire
  let t1 = t0 + 1e-9
  let below = (time ge t0)*(time lt t1)*(v(sae) lt level)
  let i1 = floor(mean(time lt t0)*length(time) + mean(below)*length(time) + 0.5)
  let i0 = i1 - 1
  if (v(sae)[i0] ge level) or (v(sae)[i1] lt level)
    let missing = missing + 1
  else
    let frac = (level - v(sae)[i0])/(v(sae)[i1] - v(sae)[i0])
    let split[k] = diff[i0] + frac*(diff[i1] - diff[i0])
    if abs(split[k] - first - k*stride) gt 5e-3
      let drift = drift + 1
    end
  end
  let tq = (k + 1)*period + t_dev - 1e-10
  let iq = floor(mean(time lt tq)*length(time) + 0.5)
  let bit[k] = v(dout)[iq]/supply
  let k = k + 1
end

* first step reading 1
let flip = -1
let k = 0
while k < steps
  if (flip lt 0) and (bit[k] gt 0.5)
    let flip = k
  end
  let k = k + 1
end

* clear 0 below the flip and clear 1 above it, one step of doubt either side
let wrong = 0
let k = 0
while k < steps
  if (k lt flip - 1) and (bit[k] gt 0.2)
    let wrong = wrong + 1
  end
  if (k gt flip + 1) and (bit[k] lt 0.8)
    let wrong = wrong + 1
  end
  let k = k + 1
end

if missing gt 0
  echo "sense_offset: sae did not rise in $&missing steps"
  quit 1
end
if drift gt 0
  echo "sense_offset: split off the staircase by more than 5 mV in $&drift steps"
  quit 1
end
if flip le 0
  echo "sense_offset: no flip within the staircase"
  quit 1
end
if wrong gt 0
  echo "sense_offset: $&wrong steps read against the flip"
  quit 1
end
let offset_mv = 500*(split[flip - 1] + split[flip])
echo "offset_mv = $&offset_mv"
.endc

.end
