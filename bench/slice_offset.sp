slice_offset: systematic offset of the drawn sense amplifier, extracted slice
* -----------------------------------------------------------------------------
* slice_offset.sp  Sense amplifier offset of the extracted slice
* -----------------------------------------------------------------------------

.param vdd=1.8

* solver, as in slice_read
.option bypass=1 klu

* -----------------------------------------------------------------------------
* Trials
* -----------------------------------------------------------------------------

* Each trial is two read cycles from power-up with no wordline open. The first
* reads a split of preset, so dout is low, and the second reads the split held
* by Vsplit. A positive signed offset means dl must exceed dlb by that much to
* read 1. The mismatch draw is off, so the figure is the offset of the drawing.
* sae stays high for 4 ns. At 1.45 V and -40 C tail_en rises about 1 ns after
* sae, and a 1.5 ns pulse reopened the isolation before the latch resolved.
.param bottom=-20m  top=20m  resolution=0.1m  nudge=0.05m  guard=1m  common=40m  preset=-100m
.param period=8n  t_dev=1n  t_fire=2.2n  t_close=6.2n  t_restore=6.4n  edge=100p
.param t_read={2*period-100p}
.csparam bottom={bottom} top={top} resolution={resolution} nudge={nudge} guard={guard}
.csparam period={period} t_fire={t_fire} t_read={t_read}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vss  vss  0 0

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------

* precharge off and sae high in both cycles, column selected, no write
Vpre   s_pre   0 PULSE(0 {vdd} {t_dev} {edge} {edge} {t_restore-t_dev-edge} {period})
Vsae   s_sae   0 PULSE(0 {vdd} {t_fire} {edge} {edge} {t_close-t_fire-edge} {period})
Vsel   s_sel   0 {vdd}
Vseln  s_seln  0 0
Vlow   s_low   0 0

Rpre   s_pre   i_pre   1k
Rsae   s_sae   i_sae   1k
Rsel   s_sel   i_sel   1k
Rseln  s_seln  i_seln  1k
Rlow   s_low   i_low   1k

Xd_pre   i_pre   vss vss vdd vdd pre_n  sky130_fd_sc_hd__buf_8
Xd_sae   i_sae   vss vss vdd vdd sae    sky130_fd_sc_hd__buf_4
Xd_sel   i_sel   vss vss vdd vdd sel    sky130_fd_sc_hd__buf_4
Xd_seln  i_seln  vss vss vdd vdd sel_n  sky130_fd_sc_hd__buf_4
Xd_low   i_low   vss vss vdd vdd low    sky130_fd_sc_hd__buf_2

* line loads of the macro, as in slice_read
Cpre   pre_n  vss 65f
Csae   sae    vss 55f
Csel   sel    vss 55f
Cseln  sel_n  vss 55f

* -----------------------------------------------------------------------------
* Split sources
* -----------------------------------------------------------------------------

* The control block changes Vsplit between trials with alter. The split steps
* onto the data lines after the precharge has let go and returns to vdd before
* it comes back, with the edges of Vdev behind 1 kOhm, about the source
* impedance of a selected bitline.
Vsplit split   0 {bottom}
Vphase phase   0 PWL(0 0 {period} 0 {period+edge} 1)
Vdev   develop 0 PULSE(0 1 {t_dev+edge} {edge} {edge} {t_close-t_dev-edge} {period})
Bdl  dl_src  0 V = {vdd} - v(develop)*({common} - 0.5*(v(phase)*v(split) + (1 - v(phase))*{preset}))
Bdlb dlb_src 0 V = {vdd} - v(develop)*({common} + 0.5*(v(phase)*v(split) + (1 - v(phase))*{preset}))
Rdl  dl_src  dl  1k
Rdlb dlb_src dlb 1k

* -----------------------------------------------------------------------------
* Slice and output load
* -----------------------------------------------------------------------------

Xdut low low low low low low low low low low low low low low low low
+ pre_n sel sel_n dl dlb low low sae dout vdd vss column_slice

Xload  dout vss vss vdd vdd next sky130_fd_sc_hd__buf_2
Cdout  dout vss 10f

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* Breakpoints every 50 ps for 2 ns from the second sae edge, so the step
* control cannot stride across the decision.
Vpace pace 0 PULSE(0 1m {period+t_fire} 10p 10p 15p 50p 40)
Rpace pace 0 1k

.control
set num_threads=1
save v(vdd) v(dl) v(dlb) v(sae) v(dout)

* A control-language error leaves a vector undefined and makes its test false,
* so each trial sets a flag only on a positive result and fails without it.

* bisection state
setplot const
let low = bottom
let high = top
let low_split = 0
let high_split = 0
let center = 0
let stage = 0

* stages: 0 and 1 range ends, 2 bisection, 3 and 4 retries either side of an
* undecided bisection trial, 5 and 6 checks outside the bracket
while stage lt 7
  if stage eq 0
    let applied = low
  end
  if stage eq 1
    let applied = high
  end
  if stage eq 2
    let applied = 0.5*(low + high)
  end
  if stage eq 3
    let applied = center - nudge
  end
  if stage eq 4
    let applied = center + nudge
  end
  if stage eq 5
    let applied = low - guard
  end
  if stage eq 6
    let applied = high + guard
  end
  let applied_mv = 1000*applied

  alter vsplit dc = $&applied
  tran 20p $&t_read 0 200p
  set trial = $curplot
  unset complete rose follows decided undecided

  * whole trial
  let points = length(time)
  if time[points - 1] gt t_read - 1e-12
    set complete
  end
  if $?complete eq 0
    echo "slice_offset: transient ended early with $&applied_mv mV applied"
    quit 1
  end

  * split as the second sae rises through 10 %
  let supply = v(vdd)[0]
  let level = 0.1*supply
  let diff = v(dl) - v(dlb)
  let t0 = period + t_fire
  let t1 = t0 + 1e-9
  let below = (time ge t0)*(time lt t1)*(v(sae) lt level)
  let i1 = floor(mean(time lt t0)*points + mean(below)*points + 0.5)
  let i0 = i1 - 1
  if (v(sae)[i0] lt level) and (v(sae)[i1] ge level)
    set rose
  end
  if $?rose eq 0
    echo "slice_offset: sae did not rise with $&applied_mv mV applied"
    quit 1
  end
  let frac = (level - v(sae)[i0])/(v(sae)[i1] - v(sae)[i0])
  let split = diff[i0] + frac*(diff[i1] - diff[i0])
  let split_mv = 1000*split
  if abs(split - applied) le 5e-3
    set follows
  end
  if $?follows eq 0
    echo "slice_offset: split $&split_mv mV with $&applied_mv mV applied"
    quit 1
  end

  * decision
  * A bisection trial can land so close to the flip that the latch is still
  * resolving at t_read. Such a trial is repeated nudge below and above, and
  * both of those must read clearly.
  let bit = v(dout)[points - 1]/supply
  if (bit le 0.2) or (bit ge 0.8)
    set decided
  end
  if (stage eq 2) and (bit gt 0.2) and (bit lt 0.8)
    set undecided
  end
  if ($?decided eq 0) and ($?undecided eq 0)
    echo "slice_offset: dout at $&bit of the supply with $&applied_mv mV applied"
    quit 1
  end
  echo "slice_offset: trial at $&applied_mv mV, split $&split_mv mV, dout $&bit"
  set measured = "$&split"
  set reading = "$&bit"
  set unresolved = $?undecided
  setplot const
  destroy $trial
  let measured = $measured
  let one = $reading gt 0.5
  let unresolved = $unresolved
  let next = stage + 1
  unset agrees

  * range ends
  if stage lt 2
    if one eq stage
      set agrees
    end
    if $?agrees eq 0
      let bottom_mv = 1000*bottom
      let top_mv = 1000*top
      echo "slice_offset: no flip within $&bottom_mv to $&top_mv mV"
      quit 1
    end
    if stage eq 0
      let low_split = measured
    else
      let high_split = measured
    end
  end

  * bracket
  if stage eq 2
    let next = 2
    if unresolved
      let center = applied
      let next = 3
    else
      if one
        let high = applied
        let high_split = measured
      else
        let low = applied
        let low_split = measured
      end
      if high - low lt resolution
        let next = 5
      end
    end
  end

  * retries and checks
  if stage gt 2
    if one eq ((stage eq 4) or (stage eq 6))
      set agrees
    end
    if $?agrees eq 0
      echo "slice_offset: trial at $&applied_mv mV reads against the flip"
      quit 1
    end
    if stage eq 3
      let low = applied
      let low_split = measured
    end
    if stage eq 4
      let high = applied
      let high_split = measured
    end
  end

  let stage = next
end

let signed_mv = 500*(low_split + high_split)
let magnitude_mv = abs(signed_mv)
echo "systematic_offset_signed_mv = $&signed_mv"
echo "systematic_offset_mv = $&magnitude_mv"
.endc

.end
