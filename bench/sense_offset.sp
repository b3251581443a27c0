sense_offset: sense amplifier input offset by bisection over single-step transients
* -----------------------------------------------------------------------------
* sense_offset.sp  Sense amplifier offset by bisection
* -----------------------------------------------------------------------------

.param vdd=1.8 mode=0

* -----------------------------------------------------------------------------
* Trials
* -----------------------------------------------------------------------------

* Each trial is one step from the same initial state: precharge, apply the
* split held by Vsplit, fire sae and keep dout. A positive offset_mv means dl
* must exceed dlb by that much to read 1.
* dout is read just before the next develop would start, because at ss, -40 C
* the output latch is still settling when sae falls. sae fires 1.6 ns after
* the split is applied and stays high 2 ns: the local buffer enables the
* tail about 0.5 ns after sae at ss_cold, 1.45 V, and with a 1.4 ns pulse 8
* of 200 mismatch samples there left trials near their flip point unresolved.
.param bottom=-45m  top=45m  resolution=0.25m  nudge=0.1m  guard=2m  common=40m
.param period=5n  t_dev=1.2n  t_fire=2.8n  t_close=4.8n  edge=100p
.param t_read={period+t_dev-100p}
.csparam bottom={bottom} top={top} resolution={resolution} nudge={nudge} guard={guard}
.csparam t_fire={t_fire} t_read={t_read}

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

* The control block changes Vsplit between trials with alter, so the circuit
* and its mismatch draw are not parsed again.
Vsplit split   0 {bottom}
Vdev   develop 0 PULSE(0 1 {t_dev} {edge} {edge} {t_close-t_dev} {period})
Bbl  bl_src  0 V = {vdd} - v(develop)*({common} - 0.5*v(split))
Bblb blb_src 0 V = {vdd} - v(develop)*({common} + 0.5*v(split))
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
Xsa   dl  dlb sae pre_n dout vdd vss sense_amp

Xload dout vss vss vdd vdd dout_load sky130_fd_sc_hd__buf_2
Cdout dout vss 10f

* dout starts low in every trial
.ic v(xsa.hold)=0 v(xsa.hold_b)={vdd}

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* Breakpoints every 50 ps while the latch resolves. Without them the step
* control strides across the decision and flips trials near the offset.
Vpace pace 0 PWL(0 0 {t_fire} 0 {t_fire+50p} 1m {t_fire+100p} 0 {t_fire+150p} 1m
+ {t_fire+200p} 0 {t_fire+250p} 1m {t_fire+300p} 0 {t_fire+350p} 1m {t_fire+400p} 0
+ {t_fire+450p} 1m {t_fire+500p} 0 {t_fire+550p} 1m {t_fire+600p} 0
+ {t_fire+650p} 1m {t_fire+700p} 0 {t_fire+750p} 1m {t_fire+800p} 0
+ {t_fire+850p} 1m {t_fire+900p} 0 {t_fire+950p} 1m {t_fire+1000p} 0
+ {t_fire+1050p} 1m {t_fire+1100p} 0 {t_fire+1150p} 1m {t_fire+1200p} 0 {period} 0) r=0
Rpace pace 0 1k

.control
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
    echo "sense_offset: transient ended early with $&applied_mv mV applied"
    quit 1
  end

  * split as sae rises through 10 %
  let supply = v(vdd)[0]
  let level = 0.1*supply
  let diff = v(dl) - v(dlb)
  let t0 = t_fire
  let t1 = t_fire + 1e-9
  let below = (time ge t0)*(time lt t1)*(v(sae) lt level)
  let i1 = floor(mean(time lt t0)*points + mean(below)*points + 0.5)
  let i0 = i1 - 1
  if (v(sae)[i0] lt level) and (v(sae)[i1] ge level)
    set rose
  end
  if $?rose eq 0
    echo "sense_offset: sae did not rise with $&applied_mv mV applied"
    quit 1
  end
  let frac = (level - v(sae)[i0])/(v(sae)[i1] - v(sae)[i0])
  let split = diff[i0] + frac*(diff[i1] - diff[i0])
  let split_mv = 1000*split
  if abs(split - applied) le 5e-3
    set follows
  end
  if $?follows eq 0
    echo "sense_offset: split $&split_mv mV with $&applied_mv mV applied"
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
    echo "sense_offset: dout at $&bit of the supply with $&applied_mv mV applied"
    quit 1
  end
  echo "sense_offset: trial at $&applied_mv mV, split $&split_mv mV, dout $&bit"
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
      echo "sense_offset: no flip within $&bottom_mv to $&top_mv mV"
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
      echo "sense_offset: trial at $&applied_mv mV reads against the flip"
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

let offset_mv = 500*(low_split + high_split)
echo "offset_mv = $&offset_mv"
.endc

.end
