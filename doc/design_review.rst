.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings of the plan and their cover
.. ----------------------------------------------------------------------------

Design review
=============

1 Scope
-------

The plan was reviewed before design work against the specification and the
locked limits, by working concrete cases through it at the worst corner. A
second reading of the plan added cases C1 to C3. A reading of the built
macro's netlists, waveforms and run folders added R16 to R21, R27 and R28,
and a review of the changed plan R22 to R26. Each finding in the table below
was worked into the design. The table gives the failing case, its severity,
the fix and the test or run that covers it.

2 Findings
----------

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A ce flop on the same edge reaches the clock gate's latch after it has
       closed. The first write after reset is lost and an idle cycle with we
       high writes stale data.
     - Serious
     - The GATE of each ``dlclkp_1`` phase gate comes from the ce and we
       pins (ANDed with rst_n), so its latch samples them on the same edge as
       the registers; only addr and din are registered.
     - function_short: first write straight after reset, and an idle cycle
       with we high and changed address and data. The controller testbench
       (bench/controller_tb.sv) checks the phases of every cycle against ce
       and we at the rising edge, in both modes.
   * - R2
     - At ss, -40 C, 1.45 V the row address settles after a fixed wl_en, so
       the old row's gate is still selected and two wordlines open.
     - Serious
     - wl_en waits for a replica launched by clk through the same flop type,
       the decoder's true buffer, a predecoder gate and a loaded line.
     - Project rows decode_margin_fast and decode_margin_low (read_access,
       0.1 ns or more, every corner and both temperatures), and
       function_short writing word 1 then word 30.
   * - R3
     - The column select, driven straight from a flop, settles after the
       write driver has turned on, so the old mux leg conducts.
     - Serious
     - select_driver makes sel and sel_n together. The replica holds a copy
       of it with the full line load, and wl_en waits for both replica ends.
     - decode_margin_ns counts sel and sel_n, and function_short writes
       words 0 then 1.
   * - R4
     - A one-slice access bench loads sae, pre_n, sel and wd_en with one
       column, which hides R3 and makes sae early.
     - Serious
     - read_access runs the whole macro top.
     - read_access.
   * - R5
     - The skewed corners were named against the kit's letters, which run
       the read-stability skew cold and the writability skew hot.
     - Serious
     - Corners sf_hot and fs_cold. Timing rows run at -40 and 85 C.
     - Monte Carlo rows at all five corners. The crossing runs are pending.
   * - R6
     - The controller flow timed at too few library corners misses the
       slower cold library at 1.6 V and the faster hot one at 1.65 V.
     - Serious
     - Setup and hold at the eight library corners of the plan, one corner
       loaded a session, with a 5% derate and the outputs loaded with their
       measured analog input capacitance and wire (flow/timing.tcl,
       flow/control.sdc).
     - controller_flow: setup slack 1.273 ns at ss_n40C_1v60 (worst), hold
       slack 0.113 ns at ff_n40C_1v95 (worst), no routing violations.
   * - R7
     - The CI load summed from the plan's rates is over the 30-minute aim.
     - Minor
     - Offset from one staircase transient a sample, read_access on the
       fewest cycles, planted faults on short rows.
     - Seconds of each check from report.json, in the README. The first
       full run took 53 minutes, set by one 35-minute function_full run, and
       stands as ci_time on signoff/pending.
   * - C1
     - The SPICE controller came from the synthesised netlist, with no
       clock tree or port buffers. The routed controller delays the address
       by its clock tree and port buffers, which the replica did not see.
     - Serious
     - The replica is launched by a toggle register of the controller on
       the address registers' clock-tree leaf, through the same buf_2 port
       buffer type, held against resizing. Every macro bench simulates the
       controller written from the routed netlist (write_cdl,
       scripts/cdl_to_spice.py).
     - read_access at ss_cold, -40 C: decode margin 0.388 ns (30.1%) at
       1.71 V fast mode and 0.642 ns (29.7%) at 1.45 V, and 0.502 ns (32.3%)
       at fs_cold, -40 C, 1.45 V, on the routed controller (build/i7/ra3_*).
       decode_margin_fast and decode_margin_low at every corner in the
       sign-off.
   * - C2
     - With an asynchronous clear, a reset late in a read moves the address
       to 0 while wl_en is high. Row 0 opens onto bitlines discharged by the
       row being read, and words 0 and 1 take its data.
     - Serious
     - The address, data and write registers clear synchronously, and rst_n
       gates ce at the clock gate's input. An open access ends with a stable
       address.
     - function_short: a read of word 30 cut by a late reset, then reads of
       words 0 and 1 (reset_bits_correct).
   * - C3
     - A NAND output latch on the sense nodes follows the data lines through
       the open isolation devices during a write, so dout changes to the
       write data.
     - Serious
     - The output latch is set and reset only through stacks gated by sae.
     - function_short and function_full compare dout at the end of every
       write and idle cycle with the last read (hold_bits_correct).
   * - R10
     - select_driver gives sel = col, so odd words sit in the slice's own
       column, and the split at sae was read on the half-selected neighbour.
     - Serious
     - The split is taken on the data lines dl and dlb, the sense
       amplifier's inputs, at sae. The comment in bilevel_store.spice is
       corrected.
     - tests/test_measure_access.py: splits of 50 and 120 mV in both orders,
       the split taken at sae and not later, and bitlines of either leg with
       splits far from the data lines' that must not move the figure.
   * - R11
     - The drawn slice's schematic held 21 ideal wire capacitors, which LVS
       refuses.
     - Serious
     - column_core.spice holds devices only and is what the slice contains.
       column.spice wraps it with wire loads for the eight schematic
       neighbours, now taken from the drawn slice's extraction.
     - The lvs check of signoff/column_slice.toml (match, 129 devices).
   * - R12
     - The counted reads of words 30 and 1 used one mux leg each, so half of
       an extracted access figure came from a schematic column.
     - Minor
     - The counted reads are of words 1 and 31, both in the drawn leg, with
       every row bit changing. A write of word 30 between them switches the
       select both ways.
     - read_access (measure/sequence.py), and function_short for the select
       switching.
   * - R15
     - The budget gave a lobe's sigma (17.5 to 18.8 mV) and read_snm's Monte
       Carlo the SNM's (12.4 to 13.3 mV). The SNM is the smaller of two lobes
       that correlate at -0.57 to -0.73.
     - Serious
     - snm/minimum.py gives the mean and sigma of the smaller of two
       correlated Gaussians (Clark, "The greatest of a finite set of random
       variables", 1961). snm_budget prints lobe_sigma_mv, sigma_mv and
       mean_shift_mv, and read_snm prints each lobe.
     - tests/test_snm_minimum.py (equal lobes at correlation -1 give sqrt(1 -
       2/pi) of the lobe's sigma, unequal lobes in both orders, garbled
       input). scripts/snm_table.py sets the budget beside the Monte Carlo at
       each corner: SNM sigma within 3%, mean within 0.4 mV (README).
   * - R9
     - 0.257 mA against 0.3 mA on the schematic, before the drawn slice
       added its wire capacitance. Every read and half-select swings each
       bitline of the open row fully.
     - Serious
     - Split by block, for write and read cycles (scripts/supply_split.py).
       Three attempts on the timing chain alone missed (doc/design_notes.rst,
       note 11). The read and the write were then changed themselves (R16,
       R17, R19, R20, R24): wordlines ended by the chain, a two-phase local
       sense enable, data lines precharged in the slice, eighth-load select
       replicas, and a slice drawn with light switching nets.
     - supply_current (tt, extracted slice, every sign-off run). The 20%
       margin target, 0.24 mA, is the project row supply_current_target,
       missed after three recorded attempts (note 22) and listed on
       signoff/pending.
   * - R8
     - The sign-off took 53 minutes against an aim of 30, set by one
       35-minute function_full run. The print step of ``.tran`` also capped
       ngspice's step, and eight macro runs filled 18 GB of 24.
     - Serious
     - Bit-judging benches print every 1 ns. read_access takes fine steps
       only in its measured windows, through a pace source. The Makefile
       takes its job count from the memory available and the 2.4 GB of the
       largest run.
     - read_access against a 10 ps reference at ss_cold, -40 C, 1.71 V:
       access, split and decode margin within 0.4%, 201 against 482 s
       (doc/design_notes.rst, note 5). function_full in low-voltage mode 15
       minutes alone. With the slice extracted ``.ci/run`` took 60 minutes,
       and 39 minutes once the sense offset bench bisected (note 15), then
       74 minutes once the model bench and its planted fault were added,
       then 28.8 minutes and 183.2 core-minutes once the runs were cut to
       what they measure (R21, note 20).
   * - R13
     - Phase lines driven by kit cells would follow the clock gate, so the
       flow would leave them on unsized buf_1 port buffers, add about 2 ns
       of gating to fast-mode access and move about 32 uA onto vdd_logic.
     - Serious
     - The controller decides the phases (pre_off, wl_on, sense_on,
       write_on) from the clock edges through three dlclkp_1 gates and
       starts the replica with launch. timing_chain keeps the delays, the
       combination with the replica and the sense chain, and sized drivers
       of pre_n, wl_en, sae and wd_en on vdd. No analog net enters the
       controller.
     - tests/test_macro_netlist.py: the controller drives none of pre_n,
       wl_en, sae and wd_en, takes only macro pins, and the timing chain
       drives all four. read_access at ss_cold, -40 C, 1.71 V: access
       3.113 ns against 2.836 ns before the change, a growth of 0.28 ns,
       less than the clock tree (0.24 ns) and launch port buffer (0.15 ns)
       now ahead of the replica (doc/design_notes.rst, note 18).
   * - R14
     - pre_n = access or wl_en reduces to access in synthesis, so precharge
       would turn on about 0.9 ns before the wordline closes at ss, -40 C,
       1.45 V.
     - Minor
     - The wl_en term of pre_n stays in the timing chain (pre_n = pre_off
       or wl_en).
     - Project rows precharge_wait_fast and precharge_wait_low
       (function_short, wl_en falling to pre_n falling, at least 0 ns over
       every access, every corner), and read_access prints the same figure:
       0.281 ns at ss_cold, -40 C, 1.71 V and 0.368 ns at 1.45 V.
   * - R16
     - The sense amplifier fired at a split of 0.33 to 1.02 V in fast mode
       and 1.0 to 1.35 V in low-voltage mode, and the wordline stayed open
       to the falling clock edge, so the selected bitline of all 16 columns
       fell to 0 V in every read and the half-selected ones in every write.
     - Serious
     - The read wordline is ended by the timing chain: a tap of the
       mode-selected chain, started from an early copy of wl_en, sets a
       latch that ends wl_en, and sae follows the latch a decoder-and-driver
       delay later. The write wordline ends a write delay after wd_en. The
       chain is timed for a split of at least 150 mV at the sense nodes
       where the cell is weakest.
     - bitline_split_low (specification) and bitline_split_fast (project),
       split_mv of read_access at every corner and both temperatures.
       read_access prints the swing of the selected and half-selected
       bitlines when the wordline has closed, and the write margin of the
       cells that its writes flip. supply_current.
   * - R17
     - sae took 0.42 to 0.96 ns from 10 to 90% on its extracted line, and
       while it rose the tail conducted with the isolation on, so the data
       line that should stay high fell by 100 to 180 mV.
     - Serious
     - A local buffer in each slice turns sae into a sharp isolation edge
       (iso) and enables the tail two stages later.
     - sense_edge_low (project): iso's 10 to 90% rise at ss_cold and
       sf_hot, -40 C, 1.45 V, at most 0.1 ns. read_access prints
       sae_rise_ns and data_line_dip_mv at every point.
   * - R18
     - The sense nodes held 19.1 and 18.6 fF with 7.15 fF between them,
       from metal 4 risers.
     - Serious
     - The sense amplifier is drawn as a compact mirror pair without risers
       on its sense nodes.
     - Extraction of the slice (README 2.1). systematic_offset (project
       row of signoff/column_slice.toml, slice_offset at every corner and
       both temperatures, at most 2 mV).
   * - R19
     - The data lines were restored only through the selected mux leg and
       started the next access up to 69 mV apart, one above vdd.
     - Serious
     - Each slice precharges and equalises its data lines while pre_n is
       low. The slice is drawn so that every switching net couples to dl
       and dlb alike, since pre_n alone had pushed them 50 to 86 mV apart
       as precharge let go.
     - data_line_imbalance_fast and data_line_imbalance_low (project,
       read_access, at most 10 mV at the clock edge). read_access prints
       data_line_offset_mv as the wordline opens.
   * - R20
     - The replica's select copy charged a full select-line load twice a
       cycle, 27 uA.
     - Minor
     - Eighth-load copies of the select driver (circuit/select_replica.spice)
       and a half-load predecoder copy.
     - decode_margin_fast and decode_margin_low (project, read_access).
       The supply split (README) gives the replica's charge.
   * - R22
     - Near vdd the mux passes the split through its PFET alone, so the
       sense nodes trail the bitline by up to about 180 mV at the slow
       corner.
     - Serious
     - The split is defined and measured at the sense nodes when the
       isolation closes (iso at 90% of vdd). The mux PFET is 1.68 um. The
       wordline closes before sae, so the data lines and sense nodes catch
       up with the bitline while it closes.
     - read_access prints the split at the bitlines, the data lines and the
       sense nodes at that instant. split_mv is the sense nodes'.
   * - R23
     - The smallest split was at 85 C, since at 1.45 V the logic speeds up
       hot while the cell's access device weakens.
     - Serious
     - The chain is judged at both temperatures at every corner, with four
       more stages in low-voltage mode to leave room for a read assist at
       0.7 of the cell current.
     - bitline_split_low and bitline_split_fast at -40 and 85 C, every
       corner. The crossings (doc/design_notes.rst).
   * - R24
     - A wordline ended at sae would still let every line fall about 0.6 V
       more while it closes.
     - Serious
     - The read wordline is ended from the chain's tap, ahead of sae by a
       decoder-and-driver delay, and the write wordline is self-timed.
     - read_access prints the swing at wordline close for the selected and
       half-selected columns. The supply split (README).
   * - R25
     - A replica scaled below the kit's minimum widths runs ahead of the
       select line, and col falling is the slower direction.
     - Serious
     - Each select copy keeps its first stages at full size and scales only
       its output stage (at the kit's minimum) and its load. One copy
       follows col rising and one col falling.
     - decode_margin_fast, decode_margin_low and decode_share_low (project,
       at least 25% of the replica delay at sf_hot and fs_cold, -40 C,
       1.45 V). read_access prints the margin of each direction.
   * - R26
     - One sharp sae still lets the tail conduct 35 to 55 ps before the
       isolation is off.
     - Serious
     - The local buffer enables the tail two stages after iso.
     - read_access prints isolation_overlap_ns (iso at 90% against tail_en
       at 10%) at every point. The overlap at ff_hot, 1.89 V and tt, 85 C
       is in doc/design_notes.rst.
   * - R21
     - The sign-off took 55 to 74 minutes on 8 cores and about 300
       core-minutes (302 in the clean-clone run of commit 86edad9), so a
       machine with 2 cores would need about two and a half hours against
       CI's two. The model bench simulated read_access's whole sequence in
       each of its ten runs, and the wl_en driver fault reran read_access at
       ten points.
     - Serious
     - A budget of 200 core-minutes and 30 minutes on 8 cores. The model is
       compared on a deck of one counted read (model/blocks/macro.sp). The
       wl_en driver fault is aimed at a bench of the timing chain alone
       (chain_timing) and the pull-up body fault at the array's leakage.
       read_access takes fine steps only where it measures, after one reset
       cycle. supply_current and standby_leakage print coarser, each checked
       against a fine run. The build steps and the slice's configuration run
       side by side with the rest.
     - ``.ci/run`` on a clean clone of commit 4faeb32: 28.8 minutes on 8
       cores and 183.2 core-minutes over all run folders
       (scripts/run_times.py, README 2.3). read_access against 10 ps
       references at ss_cold, -40 C: access, split and decode margin within
       0.44% in both modes. The model's transistor read within 0.1% of
       read_access's falling read at every point that both run
       (doc/design_notes.rst, note 20).
   * - R27
     - bench/standby_leakage.sp includes circuit/column_slice.spice itself,
       so its runs hold no capacitor of the drawn slice, while the README
       called its figure extracted.
     - Minor
     - The figure is called schematic. Run with the drawn slices in place
       of eight columns, the bench counts their write drivers and sense
       amplifiers, which share the slice's one supply and draw 1.09 uA at
       ff_hot against 0.016 uA for eight columns, so the array's own current
       can only come from the schematic columns. A capacitance-only
       extraction adds no static path.
     - standby_leakage and standby_leakage_corners, named schematic in the
       README and datasheet. The extracted comparison is in
       doc/design_notes.rst, note 20 (build/prof/x_leak_split).
   * - R28
     - Inputs changed at clk's rising edge can be taken wrongly. The supply
       current's data pattern was unnamed.
     - Serious
     - Datasheet sections 3 and 6 give the hold and the pattern.
     - supply_current runs that pattern. No bench changes inputs at the
       edge.
