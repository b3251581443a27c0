.. ----------------------------------------------------------------------------
.. design_notes.rst  Failures met in design, with cause and fix
.. ----------------------------------------------------------------------------

Design notes
============

Each failure met while the macro was brought up is kept here, with its cause
and its fix. Figures name the run that showed them.

1 Decoder wire loads with clashing names
----------------------------------------

The first whole-macro run of function_short stopped before the transient with
ngspice's "device already exists". The generator of row_decoder.spice named
the wire load of input buffer B0 and that of predecoder line B0 both CWB0.
The predecoder line loads are now named CWP followed by the line.

2 Write trip read low with coarse time steps
--------------------------------------------

With the default maximum time step, the write_trip transient stepped over the
flip of the cell and placed the trip up to 25 mV low. The bitline ramp now
takes 2 us with a maximum step of 0.2 ns, which reads about 4 mV below the DC
sweep, the safe side of the row.

3 Cost of the whole-macro transients
------------------------------------

The macro holds about 3,000 MOSFETs, and each ngspice run of it takes about
2.2 GB. With a print step of 20 ps, ngspice also held its internal step to
20 ps, and function_short took 12 minutes at tt in fast mode. The function
benches now print every 100 ps and read_access every 50 ps, which leaves the
internal step to ngspice's error control. On the same read at ss_cold, -40 C,
1.71 V, read_access moved from 2.061 ns (10 ps) to 2.128 ns (50 ps), and the
decode margin from 0.2431 to 0.2429 ns. The coarser step reads access about
3% long, the safe side of the row.

4 Decode margin short of its aim at ss, -40 C, 1.45 V
------------------------------------------------------

The first replica gave a decode margin of 0.381 ns at ss_cold, -40 C,
1.45 V, low-voltage mode, which is 23.3% of the replica's own delay from clk
to its end (read_access, signoff sim at ss_cold). The aim is 25% at ss and fs,
-40 C, 1.45 V. Two inverters now follow the point where both replica ends
have arrived. The same run then gave 0.495 ns, or 30.4%, and access grew from
4.72 to 4.84 ns. At fs_cold, -40 C, 1.45 V the first replica already gave
29.9%.

5 Macro runs over the time aim of CI
------------------------------------

The first full sign-off took 53 minutes against an aim of 30, set by one
function_full run in low-voltage mode of 35 minutes. ngspice also caps its
internal step at the print step of ``.tran``, so a deck printed every 100 ps
took ten steps in every idle nanosecond. The benches that judge only bits
(function_short, function_full) now print every 1 ns. function_full in
low-voltage mode at tt, 1.45 V, then took 15.0 minutes with 2.23 GB peak
memory and read all 512 bits (``signoff sim ... function_full --corner tt
--at vdd=1.45 --at mode=1``).

read_access measures edges, so a coarse step alone moved access by 12%
(2.342 against 2.089 ns at ss_cold, -40 C, 1.71 V, fast mode). Its stimulus
now holds a pace source, a PWL that drives only a resistor and whose
breakpoints force steps of 0.002 periods in the windows that are measured:
the first fifth of every access, for the decode margin, and 45% of the
period in the two counted reads. Against a reference printed every 10 ps on
the same corner, access moved from 2.0894 to 2.0913 ns, the split from
1352.2 to 1350.0 mV and the decode margin from 0.3173 to 0.3161 ns, and the
run took 201 s against 482 s. A first pace over the whole high phase of every
cycle took 463 s, no faster than the reference. These runs were made on the
schematic slice, before the drawn slice replaced it.

6 Design-rule and LVS slips while drawing the slice
---------------------------------------------------

Five slips were met while layout/column_slice.tcl was brought to zero DRC
errors and an LVS match, each found by ``signoff extract`` or ``signoff run
signoff/column_slice.toml --only drc,lvs``:

- A 0.17 um poly strip left notches of 0.105 um between an access gate's pad
  and the wordline strap contact (poly.2). The strip is now as tall as the
  pads, 0.33 um.
- Gate stubs from the row above and source or drain stubs from the row below
  ended on neighbouring metal 2 tracks 0.08 um apart (met2.2). Gate and
  source or drain tracks now sit in separate groups in each channel, at a
  metal 3 pitch of 0.64 um.
- Tracks with a single connection were under the minimum area of metal 3
  (met3.6). Every track is now at least 0.72 um long.
- A repeated row entry drew XNSE at 3 um against the schematic's 1.5 um, which
  LVS reported as a size mismatch. The repeat was removed.
- A Tcl ``lassign`` reused the name of the row extent and overwrote it, which
  misplaced the rows that followed. The extent is now named ``row_end``.

Magic exits with status 0 even when its script stops on an error, so the
``layout`` target removes the old GDS first and fails when none is written.

7 Output latch of the sense amplifier slowed by its drawn wiring
----------------------------------------------------------------

Extracted, the slice's read from wordline to dout at ss_cold, -40 C, 1.45 V
takes 2.68 ns against 1.73 ns on the schematic (slice_read, ``signoff sim
signoff/column_slice.toml slice_read``). The extra time lies after sae. The
nodes hold and hold_b carry 9.7 and 11.2 fF of wire and the sense nodes
about 15 fF each. When hold_b falls, hold is pulled to -0.28 V through their
coupling and then recovers through its 0.42 um pull-up. In the macro this
moves read access at ss_cold, -40 C from 2.09 to 2.91 ns in fast mode and
from 4.72 to 6.01 ns in low-voltage mode (read_access, extracted slice),
inside the limits of 4 and 9 ns. A compact output latch with the two hold
wires kept apart would recover most of it.

8 Fine steps of slice_read that were not taken
----------------------------------------------

The first pace pulses of slice_read had zero width, which ngspice replaces by
its default (the whole run), so no breakpoints were made and the run stayed
coarse at 811 points. The pulses now rise, stay and fall in 10 ps each on a
40 ps period. The window was then too short for the extracted slice, whose
dout lands up to 2.7 ns after the wordline, and now runs 4.6 ns. Against a
10 ps cap over the whole run (extracted, ss_cold), the figures moved by 1 ps
and 0.8 mV.

9 Smaller-lobe variance lost to cancellation
--------------------------------------------

The first Clark expressions in snm/minimum.py took their moments about zero,
so the variance of the smaller lobe lost its digits when the means (about
340 mV) were large against the sigmas (about 19 mV). The moments are now
taken about the lower mean. A missing lobe's slopes raised a KeyError and a
NaN mean passed the tail search. Both now raise a MeasurementError.

10 Reads upset by the write driver's middle node
-------------------------------------------------

With the slice extracted, function_short in fast mode at tt read 60 of 64
bits (``signoff sim signoff/bilevel_store.toml function_short --corner tt``).
The read of word 0 after an idle cycle with din = 0x5A came back 0xA5 for
0xFF, wrong in exactly the bits whose din fell at that read's rising edge.
Each pull-down stack of the write driver had its data device on the data
line and its enable device below. The last write left the stack's middle
node at 0 V, isolated, and a din change at the start of a read turned the
data device on and shared that charge with dl. The drawn middle node is
larger than the schematic's, so only the extracted slice failed. The stacks
now have the enable device on the data line, so din changes only move a node
that never meets dl outside a write. The same run then read 64 of 64 bits,
and the slice stayed DRC clean and matched in LVS.

11 Supply current over its limit with the slice drawn
-----------------------------------------------------

On the schematic with estimated wire loads the macro drew 0.257 mA at tt,
1.8 V, 100 MHz, against the limit of 0.3 mA. With the slice drawn and
extracted, and the neighbour columns given the extracted bitline and
wordline loads, it drew 0.320 mA (supply_current, ``signoff sim ... --corner
tt``). A copy of the deck with one copy of Vdd for each block
(scripts/supply_split.py, with the timing chain's groups split by hand) gave
the shares below, in mA. The run was made before the write driver fix of
note 10.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
   * - Drawn slices (8)
     - 0.125
   * - Neighbour columns (8)
     - 0.064
   * - Decoder and wordline drivers
     - 0.021
   * - Select driver
     - 0.007
   * - Timing chain: replica select path
     - 0.027
   * - Timing chain: pre_n, sae, wl_en and wd_en drivers
     - 0.045
   * - Timing chain: sense delay chain
     - 0.008
   * - Timing chain: replica row path, flop and its reset
     - 0.017
   * - Timing chain: other
     - 0.007

Three attempts were made on the timing chain, each measured with
supply_current at tt on the extracted slice:

1. The read wordline ends at sae (a latch set by sae and cleared when access
   falls holds wl_en low), the fast sense delay is cut from four stages to
   two, the first low-voltage delay stage is gated by mode, and the replica's
   select copy is halved in driver and load. 0.293 mA, but reads failed at
   tt and in fast mode at ss_cold and fs_cold. The extracted sae line rises
   slowly, so the sense amplifier began to decide before the split reached
   its sense nodes.
2. The same with four fast stages again. 0.298 mA, and fast-mode reads at
   ss_cold still failed, since the latch ended sae through the delay chain
   before it reached the rail.
3. sae also held by the latch until access falls. Reads were right at
   ss_cold, -40 C, 1.71 V (access 2.914 ns, split 518 mV, decode margin
   0.318 ns), but the macro drew 0.320 mA, the same as the unchanged design:
   the half replica (-12.7 uA) and the gated stages (-3.4 uA) were taken up by
   the slices (+13.7 uA) and the new gates (+4.1 uA).

No attempt kept every read right below 0.3 mA, so the timing chain is left as
it was. Its figures above were taken before the write driver fix of note 10,
while some reads of the supply bench did not flip dout. With that fix the
unchanged design draws 0.336 mA (``signoff sim signoff/bilevel_store.toml
supply_current --corner tt``, build/r9/fixed), so the third attempt, at
0.320 mA with its reads right, is the best figure measured. The slices and the neighbour columns take 0.19 mA, most of it in the
full bitline swing of the half-selected columns of every write, whose
wordline stays open for the whole high phase. The next steps would be a
self-timed end to the write wordline and a replica that switches once a
cycle. The row is listed on signoff/pending with its best figure.

With the controller deciding the phases, the timing chain lost its replica
reset pulse (eight inverters that toggled every cycle) and its two margin
inverters, and the sign-off run of 2026-12-26 measured 0.338 mA, still
above the limit.

12 Reads of the drawn column lost at -40 C, and a missing replica edge
-----------------------------------------------------------------------

The sign-off run of ``.ci/run`` on a clean clone (2026-12-25, report.json)
was the first to run every corner with the slice extracted and the write
driver of note 10. In fast mode at fs_cold, -40 C, 1.71 V function_short
read 44 of 64 bits, and at ss_cold 52; at the crossings ff, -40 C, 1.89 V
and sf, -40 C it read 60 and 56 (note 13). In low-voltage mode read_access at
sf_hot, -40 C, 1.45 V gave no figure. These were two faults.

Lost reads. A rerun of function_short at fs_cold in fast mode with the slice's
inner nodes saved (``signoff sim signoff/bilevel_store.toml function_short
--corner fs_cold --at mode=0 --samples 0``, build/n12/fs_fast) showed every
write right and every read of 1 from the drawn column lost: the cell held 1,
dlb fell, but the latch resolved with sense low. The extracted netlist gave
the cause. The metal 4 risers of the sense nodes had been placed by the
general column allocator: sense beside the vdd riser and the fall_b riser,
sense_b beside the sae riser. sae coupled 3.76 fF to sense_b against 0.28 fF
to sense, vdd 3.62 against 1.10 fF, fall_b 1.69 against 0.09 fF. The rising
sae lifted sense_b as the latch resolved, an offset against reads of 1 that
the slow NMOS tail at -40 C could not overcome. With only these three
capacitors made equal in a copy of the extracted netlist, the same run read
word 1 right (build/n12/fs_fast/spec/function_short/probe2). Fix: the layout
script now places the two sense risers side by side between two vss shields
tied to every vss track that they cross, a mirror pair
(layout/column_slice.tcl). In the extracted layout (``signoff extract
signoff/column_slice.toml column_slice``) the totals are now 19.08 and 18.60 fF,
sae 0.32 and 0.31 fF, vdd 1.75 and 1.23 fF, and the two nodes couple 7.15 fF
to each other. DRC and LVS stay clean. The slice grew from 6.81 to 7.40 um
wide, 824.1 to 895.5 um2.

Missing replica edge. In the read_access run at sf_hot, -40 C, 1.45 V
(build/n12/sf_low) the replica did not rise in the first write, so the
decode margin found no edge. The replica flop is reset by a pulse after each
falling clock edge, and the pulse, set by four delay stages, was 0.7 ns after
the first falling edge but 0.44 ns after the second, which left the flop set
(build/n12/sf_low/spec/read_access/probe). Fix: eight delay stages, twice
the width (circuit/timing_chain.spice).

After both fixes, nominal runs with the slice extracted read every bit:
function_short in fast mode at fs_cold 64, 16 and 40 bits (build/n12/fs_fast2),
at ss_cold 64, 16 and 40 (build/n12/ss_fast), at ff, -40 C, 1.89 V 64, 16 and 40 (build/n12/ff_fast) and at
sf, -40 C, 1.71 V 64, 16 and 40 (build/n12/sf_fast); read_access at sf_hot, -40 C, 1.45 V measured
5.336 ns, a split of 1297 mV and a decode margin of 0.377 ns, 27.3% of the
replica delay (build/n12/sf_low2).

13 Crossings of the cell, sense amplifier and slice benches
-----------------------------------------------------------

``make crossings`` runs each block's shortest bench once at the crossings
that the corner table leaves out, with 20 Monte Carlo samples on the rows
that take them. No kit resistor or capacitor model is simulated (the wire
loads are ideal capacitors and extracted capacitance), so the res and cap
settings of a corner change nothing. The cell, sense amplifier and slice
benches were run (``make crossings CROSSING_MACRO=``, build/crossings), and
every row was met. The figures are given below, in mV for the cell and
sense amplifier and in bits for the slice.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read SNM mean
     - Read SNM sigma
     - Write trip mean
     - Write trip sigma
     - Sense offset sigma
     - slice_read bits
   * - ss, 85 C, 1.45 V
     - 339.95
     - 19.31
     - 481.58
     - 31.81
     - 5.60
     - 4 of 4
   * - ff, -40 C, 1.89 V
     - 417.28
     - 18.36
     - 802.82
     - 32.73
     - 5.32
     - 4 of 4
   * - sf, -40 C, 1.45 V
     - 280.09
     - 17.68
     - 636.12
     - 33.20
     - 5.75
     - 4 of 4
   * - fs, 85 C, 1.45 V
     - 356.43
     - 19.76
     - 421.07
     - 30.76
     - 5.45
     - 4 of 4
   * - ff, 85 C, 1.55 V
     - 331.23
     - 18.65
     - 596.99
     - 30.68
     - 5.26
     - 4 of 4

Where the sense offset ran at two supply points, the larger sigma is given.

The macro benches, read_access and function_short, were then run nominal at
the same crossings with the slice extracted (``make crossings CROSSING_CELL=
CROSSING_SLICE=``, build/crossings/NAME/macro). In fast mode at -40 C reads
were lost as in note 12, and read_access found no rising dout at sf, -40 C,
1.45 V, as in the sign-off run. Every other row was met. The crossing ff,
-40 C, 1.89 V sets fast mode for both function rows, and ff, 85 C, 1.55 V
sets low-voltage mode for both.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Access fast / low (ns)
     - Split at sae, 1.45 V (mV)
     - Decode margin fast / low (ns)
     - function_short bits fast / low
   * - ss, 85 C
     - 2.799 / 5.054
     - 1159
     - 0.351 / 0.487
     - 64 / 64
   * - ff, -40 C, 1.89 V
     - 1.639 / none
     - 627 (at 1.89 V)
     - 0.179 / none
     - 60, missed
   * - sf, -40 C
     - 2.526 / no figure
     - no figure
     - 0.263 / no figure
     - 56, missed / 64
   * - fs, 85 C
     - 2.347 / 4.110
     - 1030
     - 0.312 / 0.442
     - 64 / 64
   * - ff, 85 C, 1.55 V
     - none / 2.971
     - 1253 (at 1.55 V)
     - none / 0.277
     - 64

The reset and hold rows were met at every crossing. The table was made
before the two fixes of note 12. After them, function_short in fast mode read
64 of 64 bits at ff, -40 C, 1.89 V and at sf, -40 C, 1.71 V, and read_access
at sf, -40 C, 1.45 V gave 5.336 ns, 1297 mV and 0.377 ns (the runs named in
note 12). The other crossings were not run again.

After the controller decided the phases, the two macro crossings that had
lost reads were run again on the routed controller (build/x7, ``signoff sim
... function_short``): ff, -40 C, 1.89 V and sf, -40 C, 1.71 V in fast mode
both read 64 of 64 bits, 16 reset bits and 40 hold bits, with precharge
waits of 0.147 and 0.209 ns. The second command also ran fast mode at
1.45 V, below that mode's supply range, and read 32 of 64 bits there. The
other crossings were not run again.

14 Whole-macro mismatch in low-voltage mode
-------------------------------------------

``make mismatch`` ran function_short in low-voltage mode at ss_cold, -40 C,
1.45 V, with the slice extracted, on 10 fixed-seed mismatch samples (seeds 1
to 10, kit mismatch switched on) beside the nominal run (build/mismatch,
bench/mismatch.toml). Every sample read 64 of 64 bits, kept words 0 and 1
through the late reset (16 of 16) and held dout through writes and idle
cycles (40 of 40). Because every sample gave the same counts, signoff could
not show from the counts alone that mismatch acted, and left its stretch row
unmeasured. The time from the clock edge to dout crossing vdd/2 in the first
read of word 1, read from each sample's waveform table, ran from 6.229 to
6.573 ns against 6.273 ns nominal, so the samples did differ.

After the fixes of note 12 the run was made again (build/mismatch). Every
sample again read 64, 16 and 40 bits. The time from the clock edge to dout0
crossing vdd/2 in the first read of word 1 ran from 5.806 to 6.099 ns
against 5.807 ns nominal.

15 Sign-off time above its aim of 30 minutes
--------------------------------------------

``.ci/run`` on 8 cores took 53 minutes on the schematic and 60 minutes once
the slice was extracted. Three attempts were made to bring it under 30.

The first set the transient step of each macro bench on purpose and paced
read_access only in its measured windows (note 5). function_full in
low-voltage mode fell from 35 to about 15 minutes alone, but the extracted
slice took the whole run back to 60 minutes.

The second replaced the staircase of the sense offset bench, 91 steps in
one 455 ns transient, by a bisection over single-step transients
(bench/sense_offset.sp, tests/test_sense_offset.py). A run takes 1.2 s
against 5.1 s, and the 1000 runs of the sign-off take 26 core-minutes
against 124. On 20 mismatch samples at tt, 1.45 V the offsets agreed with
the staircase within 0.74 mV (sigma 5.54 against 5.57 mV). At ss_cold they
lie 1.6 mV higher on average, because each trial is now a first read from
idle, with the amplifier's tail at 0.98 V instead of the 0.75 V left by a
read 5 ns earlier. The sigma moved from 5.77 to 5.58 mV (build/so_bisect).
The second sign-off run of 2026-12-25 took 39 minutes, its spec check
2128 s.

The third loosened the simulator's tolerances of the macro benches, each
run alone on the run folders of that sign-off run (build/ci_time). The
table gives ngspice's analysis time.

.. list-table::
   :header-rows: 1

   * - Run
     - Kit settings as signed off
     - trtol=14
     - reltol=2e-3
     - method=gear
   * - function_short, tt, fast mode
     - 201 s, 64 bits
     - 143 s, 64 bits
     - 144 s, 64 bits
     - 251 s, 64 bits
   * - read_access, ss_cold, -40 C, 1.71 V
     - 246 s, 2.836 ns
     - 238 s, 2.835 ns
     - 242 s, 2.835 ns
     - 259 s, 2.834 ns
   * - function_short, fs_cold, fast mode
     - 230 s, 64 bits (sign-off run)
     - 139 s, 43 bits
     -
     -

read_access gains nothing, since its paced windows set its time points. With
trtol=14 the run at fs_cold lost every read of 0 that followed a read of 1:
the supply and clock rang by up to 50 mV between time points, and the
latch resolved against a 500 mV split on the data lines. The tolerances stay
as they were, and no looser setting was run at the other corners.

The spec check holds about 240 core-minutes of simulation (read_access 99,
function_short 41, function_full 33, sense_offset 26, the cell Monte Carlo
22, supply and leakage 9), 30 minutes on 8 cores if perfectly packed, before
setup, the planted faults and the slice's own sign-off. The aim is out of
reach without a cheaper macro netlist for the timing benches, and ci_time
stays on signoff/pending with 39 minutes as its best figure.

The model bench (ten whole-macro read accesses, 69 core-minutes) and the
planted wl_en driver fault, which reruns read_access at ten points, came
with the controller and model. The sign-off run of 2026-12-26 took 74
minutes: spec check 2878 s, planted faults 1352 s. ci_time stayed on
signoff/pending with that figure until note 20 brought the run within its
budget.

16 Launch held high by a reset pulse across one falling edge
-------------------------------------------------------------

The controller's launch is a toggle register on the rising edge against a
copy taken on the falling edge, combined by an XOR. In the first version both
registers cleared under rst_n. A reset pulse that was low across one falling
edge but high at the rising edges on either side cleared the copy and not
the toggle, so launch stayed high through the low phase and fell only at the
next rising edge. That access never saw launch rise. In the model the wl_en
of the read after the pulse lasted 50 ps and no wordline opened, and the
read returned the word read before it.

The controller testbench found it (bench/controller_tb.sv, a reset from 0.25
to 0.75 of the period of a read of word 7, then a read of word 9). The copy
register now takes no clear and copies the toggle at every falling edge,
which still leaves launch known one cycle into any reset. The testbench
keeps the case (task short_reset, run twice so that both states of the
toggle are met). With the old RTL it reports 48 failures, and with the fix
none (scripts/run_controller.py, build/i7/ctl_old and build/i7/ctl).

17 Controller flow traps
------------------------

The stock OpenROAD flow for sky130hd needed five changes before the routed
controller met its eight library corners (flow/).

1. buffer_ports chose clkdlybuf4s50_1 delay cells as port buffers, which
   added up to 1.9 ns at ss. It is now given ``-buffer_cell
   sky130_fd_sc_hd__buf_2``, and the buffers of launch, row and col are held
   against resizing so that the replica's launch has the address's buffer.
2. global_connect skips held instances, so write_cdl gave the held port
   buffers unconnected supply pins. flow/port_buffers.tcl connects their
   supplies before holding them, and scripts/cdl_to_spice.py refuses any
   cell whose supply pin is off the rails.
3. repair_timing after the clock tree stopped with ODB-0445. The tree is
   built with ``-apply_ndr none``.
4. The tree builder put four delay buffers ahead of the clock gates to
   balance them against the registers, which forced hold buffers on every
   input. ``-no_insertion_delay`` with ``-clk_nets clk`` removed them and the
   two-level tree behind the access gate.
5. Input budgets counted from the clk pin had to make up the whole tree
   latency, so hold at the gate enables could not be repaired and rst_n
   missed setup to the falling-edge register. Budgets now count from the
   mean clock arrival at the registers, with the stock repair after the tree
   skipped and rerun in flow/post_cts.tcl. Inputs settle a quarter period
   after the falling edge, as the benches drive them, and rst_n may fall at
   40% of the high phase.

18 Access and decode margin with the routed controller
------------------------------------------------------

With the controller deciding the phases and the replica launched from its
toggle register, read_access at ss_cold, -40 C (``signoff sim
signoff/bilevel_store.toml read_access``, one run each) gave the figures
below. The first column is the sign-off run of 2026-12-25 (replica register
dfrtp_1 clocked by the clk pin, controller without tree or port buffers),
whose decode margins are the worst over its corners.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - Routed, two margin inverters
     - Routed, margin inverters removed
   * - Access, 1.71 V, fast mode
     - 2.836 ns
     - 3.187 ns
     - 3.113 ns
   * - Decode margin, 1.71 V, fast mode
     - 0.215 ns at ff_hot (worst)
     - 0.461 ns, 36.0%
     - 0.388 ns, 30.1%
   * - Access, 1.45 V, low-voltage mode
     - 5.944 ns
     - 6.469 ns
     - 6.354 ns
   * - Decode margin, 1.45 V, low-voltage mode
     - 0.300 ns at ff_hot (worst)
     - 0.758 ns, 35.3%
     - 0.642 ns, 29.7%

The XOR that forms launch holds the replica one gate behind the address
registers, which doubled the margin that the two inverters ahead of wl_en
had been added for (note 4). They were removed. At fs_cold, -40 C, 1.45 V
the margin is then 0.502 ns (32.3%), above the 25% of the replica delay
that the plan asks at ss and fs (build/i7/ra3_*).

The growth of access was split by a rerun of the fast-mode deck with the
controller's inner nets saved (build/i7/probe_fast). From the clk pin the
clock tree takes 0.237 ns to the registers' leaf, the toggle register 0.27
to 0.33 ns (alternate cycles), the XOR 0.13 ns and the launch port buffer
(buf_2) 0.15 ns. The row address leaves its register 0.48 to 0.51 ns after
clk and its buf_2 0.12 to 0.16 ns later. Access grew by 0.28 ns, less than
the clock tree and the port buffer now ahead of the replica (0.39 ns), and
the removed inverters and the faster toggle register (dfxtp_1 against
dfrtp_1) gave back the XOR.

19 Model fit against the macro's own edges
------------------------------------------

The model bench (model/characterise.py) first missed the macro's access by
far more than its aim of 5%, for four reasons.

1. sae in the column deck came from a kit buf_4, whose high-threshold PFETs
   give a slower edge than the timing chain's own driver, and sense
   resolution read 0.16 ns slow at ss_cold, 1.45 V. The block decks now take
   sae, wd_en and wl_en from the timing chain's line drivers.
2. The sae gaps of the column runs were aimed from a linear bitline slope.
   At ss_cold in low-voltage mode that put sae before precharge had ended,
   and the splits did not spread. A short first column run now records the
   split against time, and the gaps are read off it.
3. The log law of resolution was fitted over splits up to the full rail,
   which left a residual of 0.17 ns at ss_cold, 1.45 V. The fitted splits
   now bracket the macro's own (0.5, 0.75 and 1.5 times it), and the
   residual is 2 to 32 ps.
4. With a 10 ps step cap over the whole run, the block runs took 222 s.
   Breakpoints every 0.004 periods only around the measured edges cut them
   to 70 s, and against 0.002 periods (the step of read_access) the delays
   moved by 4 ps or less at tt.

With these the model read within 2.6% of the transistors at every corner
run (build/model_work/final_*): ss_cold 1.45 V low-voltage mode 6.518
against 6.354 ns, tt 2.320 against 2.289 ns, ss_cold 1.71 V 3.135 against
3.113 ns, ff_hot 1.868 against 1.848 ns and fs_cold 2.515 against 2.479 ns
in fast mode. Most of the 2.6% is the launch's two paths: the toggle register
rises and falls on alternate cycles (0.13 ns apart at ss_cold, 1.45 V), and
the model, which has no reset count to tell them apart, takes the slower.

The planted fault circuit_wl_en_driver (the wl_en driver's PFET at 0.42 um)
moved the model with the transistors. On a patched copy at ss_cold, -40 C,
1.71 V the fitted launch-to-wl_en delay went from 0.686 to 1.588 ns and the
model's access from 3.135 to 4.251 ns against the transistors' 4.190 ns
(build/model_work/fault_copy/build/model_fault_ss_fast). The sign-off
caught it with read_access_fast until note 20, and with wl_en_edge_fast
since.

20 Sign-off brought within 200 core-minutes and 30 minutes
-----------------------------------------------------------

The clean-clone run of commit 86edad9 (2026-12-26) took 55 minutes on 8
cores and about 300 core-minutes, 79 of them in read_access, 52 in the model
bench and 39 in the wl_en driver fault, which reran read_access at ten
points. signoff starts the runs of its rows in the order of the locked
limits file, so function_full, the longest run, waits for every cell Monte
Carlo run, read_access and the sense offset runs to start, and the wall time
is about their share of the machine plus function_full itself.

Where a macro run spends its time. function_full at tt in fast mode
(``signoff sim ... function_full --corner tt``, build/prof/ff_tt_fast, run
beside four other macro runs) took 969 s for 14,731 time points, of which
2,624 were rejected, and 80,720 Newton iterations (5.5 a point). Device
evaluation took 727 s (75%), factoring 104 s, the solve 24 s and the
truncation error 33 s. The run settles on about 92 accepted points a cycle,
grouped at the access (the first fifth of the period), the precharge after
the falling edge and the input changes a quarter period before the next
rising edge. The print step does not bind: with 2 ns in place of 1 ns
function_short took the same points.

Simulator options were each tried on one function_short run at tt in fast
mode (build/prof/x_*, 2641 points, 14,710 iterations and 64 bits without
them). None was kept.

.. list-table::
   :header-rows: 1

   * - Option
     - Points, iterations
     - Bits
   * - itl4=30
     - 2641, 14,710 (the rejections come from the truncation error, not
       from Newton failures)
     - 64
   * - vntol=1e-5, abstol=1e-11
     - 2601, 14,061
     - 64
   * - rshunt=1e12
     - 2610, 14,287
     - 64
   * - print step 2 ns
     - 2638, 14,765
     - 64
   * - reltol=2e-3
     - 1653, 10,543
     - 16 at tt and 16 at fs_cold, reads lost

read_access. The pace source of note 5 set a breakpoint every 0.002 periods,
and ngspice cuts its step to a tenth of the spacing after each breakpoint,
so the median step in the windows was 3.5 ps, finer than the 10 ps
reference, and the windows held 3,804 of the run's 4,375 accepted points.
The table gives the figures at ss_cold, -40 C against 10 ps references
(build/prof/ref_ss_fast and ref_ss_low, extracted slice).

.. list-table::
   :header-rows: 1

   * - Breakpoints (decode window / rest of the counted read)
     - Mode
     - Access (ns)
     - Split (mV)
     - Decode margin (ns)
     - Points
   * - 10 ps step, no pace (reference)
     - fast
     - 3.1036
     - 421.56
     - 0.38721
     - 12,693
   * - 0.002 periods, windows 0.2 and 0.45 (as before)
     - fast
     - 3.1127
     - 416.66
     - 0.38783
     - 4,470
   * - 0.004 periods
     - fast
     - 3.1141
     - 419.71
     - 0.38882
     - 2,552
   * - 0.005 periods
     - fast
     - 3.1186
     - 420.12
     - 0.39077
     - 2,168
   * - 0.01 periods
     - fast
     - 3.1355
     - 422.82
     - 0.37992
     - 1,498
   * - 40 ps / 0.005 periods, windows 0.2 and 0.4, one reset cycle (kept)
     - fast
     - 3.1134
     - 421.81
     - 0.38891
     - 2,230
   * - 10 ps step, no pace (reference)
     - low-voltage
     - 6.3441
     - 1293.6
     - 0.64026
     - 22,711
   * - 0.002 periods, windows 0.2 and 0.45 (as before)
     - low-voltage
     - 6.3544
     - 1292.4
     - 0.64185
     - 4,490
   * - 0.005 periods
     - low-voltage
     - 6.3461
     - 1291.8
     - 0.62533
     - 2,180
   * - 0.004 / 0.005 periods
     - low-voltage
     - 6.3521
     - 1292.2
     - 0.64885
     - 2,332
   * - 40 ps / 0.005 periods, windows 0.2 and 0.4, one reset cycle (kept)
     - low-voltage
     - 6.3583
     - 1291.8
     - 0.64195
     - 3,577

The decode margin needs the 40 ps spacing in both modes, while the sense
and output edges past the decode window take a spacing of 0.005 periods.
The counted reads end their fine steps at 0.4 periods, since dout settles
by 0.32 of the period even at ss_cold, -40 C. One reset cycle replaces
three: the supplies are up 4 ns into it, and each access keeps its parity
after reset and with it its launch path. Every kept figure lies within
0.44% of its reference. The fast-mode split moved up by 1.2% against the
deck as it was, which read it 1.2% below the reference. The 10 ps reference
in low-voltage mode also showed the bench's clock buffer touching vdd/2
while the supplies ramp, which the old step had stepped over. A clock edge
now counts only once it reaches 90% of vdd (measure/waves.py).

The model bench compares the model with the transistors on a deck of its
own (model/blocks/macro.sp): one reset cycle, writes of words 1 and 31,
then reads of 31 and 1, with read_access's harness, controller, loads and
steps. Its counted read is read_access's falling read, the slower
direction at every point of the sign-off run. At ss_cold, -40 C its access
was 3.1125 ns against read_access's 3.1134 ns at 1.71 V and 6.3631 against
6.3583 ns at 1.45 V, and the bench's run fell from 301 to 162 s on a loaded
machine. While the deck was built, read_access was found to time a counted
read whose previous read had failed as 0 ns for the bits that did not need
to move. Every dout bit must now hold the previous read at a counted read's
edge (measure/access.py).

Planted faults. circuit_wl_en_driver is aimed at chain_timing, a command
bench of the timing chain alone (bench/chain_timing.sp, measure/chain.py)
whose inputs come from the controller's buf_2 port buffers and whose lines
carry the decoder, the wordline drivers, the sense amplifiers, the
precharge of 16 columns and eight write drivers, with the drawn slice's
extracted wire on sae, pre_n and wd_en. It prints the delays and edges of
wl_en, sae, pre_n and wd_en over one read and one write, in 6 to 9 s a run.
The project rows wl_en_edge_fast and wl_en_edge_low hold the 10 to 90% rise
of wl_en to 5% of the high phase (0.25 and 0.5 ns). The fault gives 1.159 to
2.010 ns in fast mode against 0.140 to 0.178 ns without it. Against a 2 ps
step cap the bench's figures moved by 6 ps or less at ss_cold, -40 C,
1.45 V and ff_hot, 85 C, 1.71 V (build/chain/step_study).
circuit_pullup_body is aimed at the new project row standby_leakage_corners
(the array's standby current at most 1 uA at each corner's own supply and
temperature, five runs of 12 to 32 s), where the forward-biased pull-up
bodies draw 22 to 82 mA against 0.003 to 0.029 uA without the fault
(build/r12/leak, build/r12/faultcopy). It still fails read_snm_mean, but
that row's 1000 Monte Carlo runs took 13 core-minutes for the fault alone.

Smaller benches. supply_current prints every 200 ps in place of 20 ps and
reads 0.34024 mA against 0.33842 mA (0.54% high) in 94 s against 290 s at
tt. A 1 ns step read 1.1% high and was not kept. standby_leakage prints
every 1 ns and reads 0.029055 uA against 0.029056 uA at ff_hot, in 12 s
against 72 s.

The standby bench stays on the schematic columns. Run with the eight drawn
slices in place of eight of its columns (build/prof/x_leak_split), the
slices drew 1.09 uA at ff_hot against 0.016 uA for the eight schematic
columns. The drawn slice has one supply for its column, write driver and
sense amplifier, and 136 nA of each slice's current flows in the sense
amplifier's two inverters on the sense nodes and its output stage, whose
0.15 um PFETs leak about 40 nA/um when off at ff, 85 C, 1.89 V. The
extraction holds capacitance only, so it adds no static path to the cells.
The README and datasheet now call the figure schematic.

The build runs the Python environment, the controller's flow and the
slice's layout side by side (``make -j4 check`` in .ci/run; the flow's own
make is kept to one job), and the slice's configuration is signed off on two
jobs beside the macro's, done about four minutes into the macro's spec
check. ``make sim`` runs function_short at tt in both modes side by side in
place of function_full, and says what it is doing at each step. From a
fresh clone it took 4.5 minutes on 8 cores and read 64, 16 and 40 bits in
both modes (build/sim of a clone of commit 4faeb32). The whole pattern stays
a target of its own, ``make sim-full``.

With all of these the clean-clone run of commit 4faeb32 (2026-12-26) took
28.8 minutes on 8 cores: spec check 1620 s, planted faults 49 s, 183.2
core-minutes over all run folders (README, section 2.3). function_full
started 11.8 minutes into the run and its low-voltage run took 973 s. Every
figure of the macro's rows lay within 1% of the run of commit 82bd3ef, or
moved as explained above, except these:

- decode_margin_fast at ff_hot, -40 C, 1.71 V, its worst point, read
  0.2582 ns against 0.264 ns (2.2% lower). A 10 ps reference there
  (build/r12/ref_ff_fast) gives 0.2624 ns, so the 40 ps spacing reads this
  fastest corner's margin 1.6% short, on the safe side of the row, where the
  old 0.002-period spacing (20 ps in fast mode) read it 0.6% long. Access and
  split there lie 0.27% above and 0.41% below the reference.
- The model's errors moved by up to 0.6 percentage points (1.09 to 0.48% at
  ff_hot in fast mode). The model's own access is unchanged at every corner,
  and the transistors' falling read moved by at most 0.6% against
  read_access's worse read of the earlier run. At every point where the
  model bench and read_access run at the same supply and temperature the
  two transistor figures agree within 0.1%.
- read_access's split in fast mode moved up by up to 1.7% (320.2 to
  325.5 mV at fs_cold, 85 C), as at ss_cold against its reference.

21 Reads sensed at a designed split
-----------------------------------

The read wordline is now ended by the timing chain and the write wordline
by a write delay, through a latch that wl_on clears, and each slice's sense
amplifier has a local two-phase enable buffer and its own data-line
precharge. The steps below were each measured with ``signoff sim`` on the
whole macro with the slice extracted (build/dev), one bench at one corner,
before the sign-off run. Failures met on the way, with cause and fix:

1. sae fired before the wordline had closed. With four minimum inverters
   after the latch, sae crossed vdd/2 at 1.94 ns and the wordline fell
   through 10% only at 2.21 ns (tt, 85 C, 1.71 V), since the wl_en driver,
   the NAND3 and the three-stage wordline driver take longer than four light
   inverters. Two of the four are now 0.3 um long. read_access stops with an
   error when the isolation closes before the wordline has.
2. dout was held back by the tail's enable. The output stacks were gated by
   tail_en, which a NOR with two series PFETs raised in 0.45 ns at ss_cold,
   -40 C, 1.71 V, and dout followed the latch's decision by 0.4 ns. The
   stacks now open with iso and the tail follows through an inverter pair:
   access went from 3.78 to 3.41 ns there.
3. The local buffers drew 0.145 pC a read in each slice, 64 uA of the
   supply, against the plan's 7 uA. A copy of the supply deck that printed
   one slice's buffer current (build/dev/sc2wave) showed 110 uA for 0.6 ns
   at each edge of sae: the charge of its four nets, whose extracted wiring
   was 43.7 fF a slice on channel tracks. Drawn inside the sense amplifier
   block they carry 14.9 fF.
4. The wordline stayed open 0.36 ns at tt when the chain started from wl_en,
   and the half-selected bitlines fell 1.34 V. The chain now starts from a
   copy of wl_en taken ahead of its line driver. Started from that copy
   alone, the chain ended wl_en before it had risen at sf, -40 C, where the
   driver's PFET is slow: it peaked at 92% of vdd (chain_timing, which then
   fails, since it times wl_en from 10 to 90%). The fast term of the end
   latch also waits for wl_en itself, and every corner now reaches at least
   97%.
5. The data lines started every read 50 to 86 mV apart. pre_n ran beside dl
   on the drawn slice (4.46 fF against 0.41 fF to dlb) and kicked it up as
   precharge let go, after the clock edge where data_line_imbalance_mv is
   taken. read_access now also prints data_line_offset_mv as the wordline
   opens. With the data-line precharge moved beside the bitline precharge
   and the risers and tracks placed in mirror pairs, it reads 1.5 mV.
6. read_access's write margin read no flip at all at tt: the cells power up
   with each row alike, and 0x00 into word 1 and 0xFF into word 31 left
   every cell as it was. The bench now writes 0x55 and 0xAA, so half the
   cells of each word flip whatever that state.
7. Lighter sense nodes were tried with a smaller input pair. At 2.5/0.3 the
   drawn sense amplifier's systematic offset rose to 2.5 mV and at 3/0.3 to
   1.96 mV against the 2 mV row, so the pair stays at 4/0.3.

22 Supply current against its 20% target
----------------------------------------

The specification's 0.3 mA is met, and the target of 0.24 mA (20% margin)
is not. Each step was measured with ``signoff sim signoff/bilevel_store.toml
supply_current --corner tt`` on the extracted slice and split by block with
scripts/supply_split.py. The three attempts at the target, and the steps
inside them, are listed below.

.. list-table::
   :header-rows: 1

   * - Step
     - Supply current (mA)
   * - Before the change (commit 6031eba)
     - 0.340
   * - 1: wordline ended by the chain, two-phase local buffer with a NOR,
       data-line precharge, quarter-load replicas with dummy gates
     - 0.394
   * - 1: smaller buffer, end through an AOI and the wl_en gate, eighth-load
       replicas without dummies, minimum precharge devices
     - 0.372
   * - 1: buffer drawn inside the sense amplifier block, tap two inverters
       after the early copy of wl_en
     - 0.361
   * - 2: tap at the early copy itself
     - 0.318
   * - 2: data lines drawn symmetric, data-line precharge beside the bitline
       precharge (pre_n 2.5 fF in the slice against 12.5)
     - 0.303
   * - 2: half-load predecoder replica, low-voltage delay held still in fast
       mode
     - 0.300
   * - 3: 5 um isolation driver for a 0.1 ns edge at 1.45 V
     - 0.305
   * - 3: the end waits for wl_en itself
     - 0.309
   * - 3: NOR tap gated by read_fast, output latch drawn compact
     - 0.297

Two more steps measured lower and were not kept: a stronger early copy of
wl_en (0.292 mA) shortened the read wordline until the split at the sense
nodes was 152 mV at tt and runt pulses of wl_en appeared at sf, -40 C, and
a 2.5/0.3 input pair failed the systematic-offset row (note 21). Holding the
isolation off during writes would spare each written sense node about 43 fC
but would charge iso and sae_b, about 61 fC, so it was not tried.

Of the 0.297 mA, the drawn slices take 0.13 mA (the written data line and
bitline swing fully, and the sense node follows the written data line), the
line drivers 0.04 mA (pre_n alone about 0.014), the local buffers about
0.03, the replica 0.026 (the select copies keep their first stages at full
size), and the half-selected columns about 0.03. The levers left are the
cell's read current (a longer access device), a write driver that stops the
bitline short of 0 V, and wiring of iso (9.3 fF a slice, mostly beside the
buffer's supply straps). The target stays on signoff/pending as the project
row supply_current_target.

23 Crossings and mismatch on the chain-ended read
-------------------------------------------------

``make crossings`` was run in full on commit 3d8cac5 (build/crossings),
with the routed controller and the drawn slice extracted: the cell and sense
amplifier benches with 20 Monte Carlo samples, slice_read, and read_access
and function_short nominal at each crossing in both modes. Every row was met
at every crossing, and function_short read 64 of 64 bits, 16 reset bits and
40 hold bits in each run. The figures below are the macro's, from the
post.log of each read_access run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mode, supply
     - Access (ns)
     - Split at the sense nodes (mV)
     - Swing, selected / half-selected (mV)
     - Isolation edge (ns)
     - Write margin (ns)
   * - ss, 85 C
     - fast, 1.71 V
     - 2.883
     - 224.2
     - 357 / 739
     - 0.066
     - 0.351
   * - ss, 85 C
     - low, 1.45 V
     - 4.342
     - 319.0
     - 573 / 1050
     - 0.079
     - 0.403
   * - ff, -40 C
     - fast, 1.89 V
     - 1.656
     - 270.7
     - 555 / 1077
     - 0.045
     - 0.154
   * - sf, -40 C
     - fast, 1.71 V
     - 2.470
     - 238.0
     - 623 / 1049
     - 0.063
     - 0.220
   * - sf, -40 C
     - low, 1.45 V
     - 4.340
     - 235.8
     - 969 / 1374
     - 0.096
     - 0.242
   * - fs, 85 C
     - fast, 1.71 V
     - 2.414
     - 212.7
     - 320 / 688
     - 0.061
     - 0.235
   * - fs, 85 C
     - low, 1.45 V
     - 3.529
     - 305.7
     - 460 / 930
     - 0.067
     - 0.437
   * - ff, 85 C
     - low, 1.55 V
     - 2.476
     - 323.9
     - 590 / 1125
     - 0.058
     - 0.424

The cell benches' worst means were 280.1 mV of read SNM (sf, -40 C,
1.45 V) and 421.1 mV of write trip (fs, 85 C, 1.45 V), and the sense
offset's sigma was 6.11 mV at most (sf, -40 C). slice_read read 4 of 4 bits
at each crossing. The smallest write margin, 0.154 ns at ff, -40 C, 1.89 V,
is where the write delay's long-channel inverters run fastest against the
cell's flip. The isolation and the tail never overlapped: the tail started
20 to 83 ps after iso reached 90% of vdd.

At ff_hot, 85 C, 1.89 V in fast mode (``signoff sim ... read_access --at
vdd=1.89``, build/dev/ra_ff189) iso rose in 0.049 ns and the tail started
20 ps after it reached 90% of vdd, with a split of 250.4 mV and an access of
1.742 ns. At tt, 85 C the sign-off run gives the same figures at 1.71 and
1.45 V (README, section 2.4).

``make mismatch`` ran function_short in low-voltage mode at sf_hot, -40 C,
1.45 V, where the split at the sense nodes is smallest in that mode, on 20
fixed-seed mismatch samples (build/mismatch, commit 3d8cac5). Every sample
read 64 of 64 bits, 16 reset bits and 40 hold bits. The precharge wait ran
from 7.256 to 7.693 ns over the samples (sigma 0.1 ns) against 7.519 ns
nominal, so the draws did act on the macro.

24 Sign-off time over its budget again
--------------------------------------

The sign-off run of commit b0333d6 (``.ci/run`` on a clean clone,
2026-12-26) took 43.4 minutes on 8 cores and 247.9 core-minutes against the
budget of 30 minutes and 200 core-minutes that note 20 had met with 28.8
minutes and 183.2. function_full's low-voltage run took 1453 s against
973 s and ends the run, read_access took 61.9 core-minutes against 51.8,
the model 36.3 against 22.5 and function_short 36.2 against 32.0. The
chain-ended read adds short pulses and sharp local edges in every access,
which the solver follows with more points, and read_access writes its
per-slice nodes. The pull-up fault's standby runs took up to 132 s against
24 s. The run before it (commit f1127f1) failed on three items that this
commit mends: 8 of 200 sense_offset samples at ss_cold, 1.45 V left trials
near their flip unresolved within a 1.4 ns sae pulse, the model's fit
stopped at ss_cold, 1.45 V on a sense-share floor of 0.2 (0.159 there),
and the wl_en driver fault made its row give no value, which the fault
check does not count as caught. The budget stays open on signoff/pending;
no run was shortened to win it back in this change.
