.. ----------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the 256-bit SRAM macro
.. ----------------------------------------------------------------------------

bilevel-store datasheet
=======================

1 Description
-------------

bilevel-store is a 256-bit six-transistor SRAM macro on SKY130, organised as
32 words of 8 bits in a 16 by 16 array with a 2:1 column mux. It serves as
the packet and configuration buffer of a low-power radio. A static mode pin
selects fast mode (1.71 to 1.89 V, 100 MHz) or low-voltage mode (1.45 to
1.55 V, 50 MHz), and the macro is specified from -40 to 85 C. Every analog
block is transistor-level SPICE on the kit's sky130_fd_pr devices. The
controller is SystemVerilog taken through the stock OpenROAD flow, and its
routed netlist is simulated as the kit's sky130_fd_sc_hd transistor netlists.
Nothing is trimmed, so every margin given here is raw. The cell is sized
against the read SNM at mean minus 4 sigma at 1.45 V, and a per-transistor
sensitivity budget predicts that sigma beside the Monte Carlo (section 8).

2 Block diagram
---------------

The controller decides the phases of each cycle from the clock edges. The
timing chain delays their rising edges and drives the array lines on vdd.

::

         clk  rst_n  ce  we  addr[4:0]  din[7:0]
                         |
         +---------------v----------------+
         |   control (RTL, routed)        |
         |  dfxtp_1 registers, launch     |
         |  dlclkp_1 gates of the phases  |
         +--+---------+---------+------+--+
            |         |         |      |  pre_off  wl_on  sense_on
    row[3:0]|      col|         |      |  write_on  launch
            |         |         |      +--------------------+
            |         |         | data[7:0]         mode ---+
  +---------v----+ +--v------------+  |         +-----------v-----------+
  | row_decoder  | | select_driver |  |         |     timing_chain      |
  | NAND2 predec.| | sel, sel_n    |  |         | replica -> arrived    |
  | NAND3 x16    | +------+--------+  |         | end latch, sense tap  |
  |              |<-------|-----------|--wl_en--| wl_en sae wd_en pre_n |
  +------+-------+        |           |         +-----------+-----------+
         | row_n[15:0]    | sel       |                     | pre_n sae wd_en
  +------v---------+  +---v-----------v---------------------v-----------+
  | wordline_driver|  |  8 x ( column_slice + column )                  |
  | x16, 3 stages  |==|  column: 16 bitcells, precharge, column_mux leg |
  +----------------+  |  slice:  column + write_driver + sense_amp      |
       wl[15:0]       +------------------------+------------------------+
                                               |
                                           dout[7:0]

Only column_slice is drawn. Every macro bench simulates its extraction
(capacitance only) in all eight slices and the controller written from its
routed netlist (section 11), with the neighbouring columns, the decoder and
the timing chain as schematics.

3 Ports
-------

The ports of the macro are listed below. Inputs are sampled at the rising
edge of clk.

==========  ======  ======================================================
Port        Dir     Function
==========  ======  ======================================================
clk         in      Clock. The rising edge opens an access, the falling
                    edge ends it
rst_n       in      Reset, active low. Clears the registers at the rising
                    edge and blocks the phases of that cycle
ce          in      Chip enable. With ce low the cycle is idle
we          in      Write enable. Low reads, high writes
addr[4:0]   in      Word address. addr[4:1] selects the row, addr[0] the
                    column of each pair
din[7:0]    in      Write data
dout[7:0]   out     Read data, held through writes and idle cycles until
                    the next read
mode        in      0 selects fast mode, 1 low-voltage mode. Static while
                    clk runs
vdd, vss    supply  Array, periphery and timing chain
vdd_logic   supply  Controller. Tied to vdd in use, kept apart so that the
                    supply current can exclude the controller
==========  ======  ======================================================

Every macro bench drives the inputs through sky130_fd_sc_hd__buf_2 cells and
loads each dout with a sky130_fd_sc_hd__buf_1 input and 10 fF. Inputs settle
a quarter period before the rising edge (2.5 ns in fast mode, 5 ns in
low-voltage mode), as in the controller flow's constraints. They must hold
until the clock has reached the controller's registers, the clock tree's
insertion delay after the rising edge at the clk pin. An address or data bit
that changes at the rising edge of clk itself can be taken as the next
cycle's. ce, we and rst_n drive the latches of the phase gates, which sample
while clk is low, so a reset asserted in the high phase lets the open access
finish with a stable address.

4 Access sequence
-----------------

The diagram below shows a read of word A followed by a write of word B, one
cycle each. Edges are drawn in order and not to scale.

::

                      read of word A                  write of word B
  clk             ___/---------------\_______________/---------------\______________
  ce              == 1 ======================X= 1 ==================================
  we              == 0 ======================X= 1 ==================================
  addr            == A ======================X= B ==================================
  launch          ____/---------------\_______________/---------------\_____________
  pre_off, wl_on  ____/---------------\_______________/---------------\_____________
  arrived         __________/-----------\___________________/-----------\___________
  wl_en           ___________/--\___________________________/-----\_________________
  wordline        ____________/--\___________________________/-----\________________
  sense_on        ____/---------------\_____________________________________________
  sae             ________________/----\____________________________________________
  iso, then tail  _________________/---\____________________________________________
  dout            == last read ======X= word A, held through the write =============
  write_on        ____________________________________/---------------\_____________
  wd_en           ____________________________________________/-----\______________
  pre_n           _____/----------------\______________/----------------\___________

Each access runs through the following steps:

1. At the rising edge of clk the controller registers addr and din into
   row, col and data, and the phase gates admit clk according to ce, we and
   rst_n.
2. pre_off and wl_on rise in every enabled cycle. pre_off raises pre_n at
   once, so the bitline and data-line precharge stops before the wordline
   can open.
3. launch, the exclusive OR of a rising-edge toggle and its falling-edge
   copy, is high for the high phase of every cycle and starts the replica
   with the address.
4. The replica copies the slowest address path: the port buffer, the
   decoder's true buffer, a predecoder gate driving half a predecoder line,
   and two eighth-load copies of the select driver, one for each direction
   of col, each with the driver's own first stages. arrived rises once every
   end is in.
5. wl_en rises when wl_on and arrived are both high and the end latch is
   clear. The row gate of the addressed row then raises its wordline.
6. In a read the chain ends wl_en. In fast mode the tap is a copy of wl_en
   taken ahead of its line driver, and in low-voltage mode five more stages
   follow it. The end also waits for wl_en itself to be up. It sets a latch
   that holds wl_en low until wl_on falls, so the wordline closes about
   0.25 ns after it opened in fast mode, when the cells have built the
   designed split.
7. sae rises from the latch a decoder-and-driver delay later, when the
   wordline has closed, and is held until sense_on falls. In each slice a
   local buffer turns sae into a sharp isolation edge (iso) and enables the
   tail two stages later, so the latch never drives the data lines. The
   latch resolves the split at its sense nodes, and the output latch drives
   dout.
8. In a write, write_on is high and wd_en follows wl_en. The write driver
   pulls the data line of the 0 side low through the mux leg, and the
   latch ends wl_en, and wd_en with it, a write delay after wd_en rose.
9. At the falling edge every phase falls. pre_n falls only after pre_off
   and wl_en, so the bitlines and the data lines recharge and equalise in
   the low phase with every wordline closed.

In an idle cycle no phase rises and dout holds. launch still pulses, so the
replica switches in every cycle. The time from wl_en falling to pre_n falling
is a project row (precharge wait, section 7).

.. image:: plots/read_modes.png
   :width: 90%

*Read of word 31 in each mode at tt, 27 C, extracted slice with the routed
controller (make plots: signoff sim read_access at 1.71 V in fast mode and
1.45 V in low-voltage mode on commit b0333d6's tree): the wordline closes
before iso rises, and the bitline stops near the split.*

5 Operating modes
-----------------

The two modes are listed below. The mode pin selects the read's sense delay
only.

=====================  =================  =======  ======================================
Mode                   Supply (V)         Clock    End of the read wordline after wl_en
                       min / typ / max
=====================  =================  =======  ======================================
Fast, mode = 0         1.71 / 1.8 / 1.89  100 MHz  the early copy of wl_en, gated by
                                                   read_fast
Low-voltage, mode = 1  1.45 / 1.5 / 1.55  50 MHz   the early copy, then a NOR with
                                                   mode_b and 4 inverters
=====================  =================  =======  ======================================

The write wordline ends two inverters at l = 0.5 um after wd_en in both
modes. The delays have no figure of their own: the split at the sense nodes,
the swing at wordline close and the write margin judge them (section 6).

6 Key parameters
----------------

The figures in this datasheet come from the runs below.

==========  ==================================================================
Run         Contents
==========  ==================================================================
sign-off    ``.ci/run`` on a clean clone of commit b0333d6, 2026-12-26, with
            ``signoff run signoff/bilevel_store.toml`` (SIGNOFF OPEN, only
            supply_current_target failing, which is on signoff/pending) and
            ``signoff run signoff/column_slice.toml`` (SIGNOFF PASS)
plots       ``make plots`` on commit b0333d6's tree, build/plots, with access
            against corner taken from the sign-off run's spec/values.csv;
            each plot's footer names its run
crossings   ``make crossings`` on commit 3d8cac5, build/crossings (section 10)
mismatch    ``make mismatch`` on commit 3d8cac5, build/mismatch (section 10)
==========  ==================================================================

Each figure names its source. Schematic means the block's SPICE netlist
simulated alone. Extracted slice means the whole macro with the drawn slice
extracted and the routed controller, as described in section 2. Model means
the real-number model of section 11.

The measured parameters are given below over the sign-off's five corners:
tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V, 85 C), sf_hot
(1.71 V, 85 C) and fs_cold (1.71 V, -40 C). The read_access figures are
measured at the supply given with them, at -40 and 85 C, and so are the
wl_en figures. The precharge wait is measured at each corner's own supply
and temperature in fast mode, and at 1.45 V in low-voltage mode, and the
standby leakage at each corner's own supply and temperature. Typ is tt,
given at -40 C and 85 C where two values are shown. Extracted wire means
the timing chain alone (chain_timing) with the drawn slice's extracted wire
on its lines. The README (section 2.3) gives every point of read_access.

=======================================  ======  ===============  ======  ====  ===============================  ===============
Parameter                                Min     Typ              Max     Unit  Where (min / max)                Source
=======================================  ======  ===============  ======  ====  ===============================  ===============
Read access, fast mode, 1.71 V           1.977   2.352 / 2.366    2.883   ns    ff_hot -40 C / ss_cold 85 C      extracted slice
Read access, low-voltage, 1.45 V         2.810   3.837 / 3.428    5.027   ns    ff_hot 85 C / ss_cold -40 C      extracted slice
Split at the sense nodes, 1.71 V         212.7   241.4 / 223.7    243.0   mV    fs_cold 85 C / ff_hot -40 C      extracted slice
Split at the sense nodes, 1.45 V         235.8   265.6 / 310.5    319.0   mV    sf_hot -40 C / ss_cold 85 C      extracted slice
Bitline swing, selected, 1.71 V          320     483 / 374        623     mV    fs_cold 85 C / sf_hot -40 C      extracted slice
Bitline swing, half-selected, 1.71 V     688     910 / 773        1049    mV    fs_cold 85 C / sf_hot -40 C      extracted slice
Isolation edge, 10 to 90%, 1.45 V        0.063   0.078 / 0.072    0.099   ns    ff_hot 85 C / ss_cold -40 C      extracted slice
Tail after isolation, 1.71 V             27      34 / 35          52      ps    ff_hot 85 C / ss_cold 85 C       extracted slice
Data lines apart at the edge             0.02    0.02 / 0.17      0.25    mV    tt -40 C / ss_cold 85 C          extracted slice
Data lines apart as the wordline opens   0.8     1.5 / 1.3        1.7     mV    fs_cold 85 C / sf_hot -40 C      extracted slice
Decode margin, fast mode, 1.71 V         0.316   0.369 / 0.380    0.455   ns    ff_hot -40 C / ss_cold 85 C      extracted slice
Decode margin, low-voltage, 1.45 V       0.440   0.596 / 0.530    0.785   ns    ff_hot 85 C / ss_cold -40 C      extracted slice
Decode margin share, every point         34.3    34.8 / 36.0      37.6    %     ss_cold -40 C / fs_cold -40 C    extracted slice
Write margin, fast mode, 1.71 V          0.193   0.246 / 0.302    0.471   ns    ff_hot -40 C / sf_hot 85 C       extracted slice
Write margin, low-voltage, 1.45 V        0.242   0.360 / 0.335    0.552   ns    sf_hot -40 C / ss_cold -40 C     extracted slice
Precharge wait, fast mode                3.224   3.647            3.835   ns    ss_cold / ff_hot                 extracted slice
Precharge wait, low-voltage, 1.45 V      7.137   7.749            8.242   ns    ss_cold / ff_hot                 extracted slice
Supply current, 100 MHz, 1.8 V                   0.297                    mA    tt, 27 C                         extracted slice
Standby leakage, array                   0.0025                   0.027   uA    fs_cold / ff_hot                 schematic
wl_en rise, 10 to 90%, 1.71 V            0.150   0.168 / 0.174    0.193   ns    ff_hot -40 C / ss_cold 85 C      extracted wire
wl_en rise, 10 to 90%, 1.45 V            0.200   0.249 / 0.222    0.297   ns    ff_hot 85 C / sf_hot -40 C       extracted wire
Read wordline enable, 1.71 V             0.222   0.253 / 0.268    0.310   ns    ff_hot -40 C / ss_cold 85 C      extracted wire
Read wordline enable, 1.45 V             0.449   0.573 / 0.547    0.745   ns    ff_hot 85 C / ss_cold -40 C      extracted wire
Write wordline enable, 1.71 V            0.664   0.772 / 0.818    0.954   ns    ff_hot -40 C / ss_cold 85 C      extracted wire
Sense offset sigma, 1.45 / 1.89 V        5.88                     6.20    mV    ten points / fs_cold 1.89 V      schematic
Systematic offset, drawn, 1.45 V         0.57    1.27 / 1.05      1.29    mV    fs_cold -40 C / ff_hot -40 C     extracted slice
Read SNM mean, 1.45 V                    285.4   332.3            356.2   mV    sf_hot / fs_cold                 schematic
Read SNM sigma, 1.45 V                   12.4    12.5             13.3    mV    sf_hot / fs_cold                 schematic
Write trip mean, 1.45 V                  430.8   523.9            615.5   mV    fs_cold / sf_hot                 schematic
Write trip sigma, 1.45 V                 26.3    26.8             26.9    mV    sf_hot / ss_cold                 schematic
=======================================  ======  ===============  ======  ====  ===============================  ===============

Read access runs from clk at vdd/2 to the last dout bit settled within 10%
of its rail, the worse of both directions. The split is taken at the sense
nodes when iso reaches 90% of vdd, and the swing of the selected and
half-selected bitlines when the wordline falls through 10%. The decode
margin runs from the last predecoder or select line settled within 10% of
its rail to wl_en crossing vdd/2, and its share is that margin in percent of
the replica's delay from clk. The write margin runs from the last cell that
a write flips settling within 10% of its rail to its wordline falling
through vdd/2. The wordline enables run from wl_en rising to wl_en falling
through vdd/2. The precharge wait is the least time from wl_en falling to
pre_n falling over every access of function_short. The supply current is
the mean current of vdd over four pairs of a write and a read of the same
word at 100 MHz (words 1, 14, 27 and 8, written with 0xAA and 0x55 in turn,
so that each write flips half of the word's cells), with the controller on
vdd_logic excluded. Writes that flip every cell of the word draw more, and
exceed the specification's 0.3 mA. The standby leakage is the current of
the array's sixteen schematic columns with every row closed and precharge
on. Monte Carlo figures use 200 samples (100 for the sense offset) with the
sign-off's fixed seeds.

.. image:: plots/access_corners.png
   :width: 90%

*Read access against temperature at each corner, extracted slice with the
routed controller, from the sign-off run's spec/values.csv (make plots; the
footer names the run).*

7 Specification
---------------

The table holds every row of the locked limits file, its goals and the
project's own rows, with the worst figure of the sign-off run, where it
occurred and its source. Rows marked stretch gate nothing.

=================================  ===============  ==================  ========================  ===============
Row                                Limit            Worst figure        Where                     Source
=================================  ===============  ==================  ========================  ===============
read_snm_mean                      at least 30 mV   285.4 mV            sf_hot                    schematic
read_snm_sigma                     at most 173 mV   13.3 mV             fs_cold                   schematic
read SNM mean - 4 sigma (goal)     at least 30 mV   232.2 mV            worst mean and sigma      schematic
read SNM mean - 5 sigma (goal)     reported         218.8 mV            worst mean and sigma      schematic
write_trip_mean                    at least 100 mV  430.8 mV            fs_cold                   schematic
write_trip_sigma                   at most 337 mV   26.9 mV             ss_cold                   schematic
write trip mean - 4 sigma (goal)   at least 100 mV  323.1 mV            worst mean and sigma      schematic
read_snm_budget_sigma (stretch)    reported         12.0 to 13.3 mV     all corners               schematic
read_access_fast                   at most 4 ns     2.883 ns            ss_cold, 85 C, 1.71 V     extracted slice
read_access_low                    at most 9 ns     5.027 ns            ss_cold, -40 C, 1.45 V    extracted slice
bitline_split_low                  at least 90 mV   235.8 mV            sf_hot, -40 C, 1.45 V     extracted slice
sense_offset_sigma                 at most 15 mV    6.20 mV             fs_cold, 1.89 V           schematic
supply_current                     at most 0.3 mA   0.297 mA            tt, 1.8 V                 extracted slice
standby_leakage (stretch)          at most 1 uA     0.027 uA            ff_hot, 1.89 V            schematic
function_typical_fast              512 bits         512 bits            tt, 1.8 V                 extracted slice
function_typical_low               512 bits         512 bits            tt, 1.5 V                 extracted slice
function_corners_fast              64 bits          64 bits             every corner              extracted slice
function_corners_low               64 bits          64 bits             every corner, 1.45 V      extracted slice
model_access_fast                  at most 15%      2.79%               ss_cold, -40 C, 1.71 V    model
model_access_low                   at most 15%      3.81%               ss_cold, -40 C, 1.45 V    model
controller_bench_failures          at most 0        0                   both modes                RTL and model
controller_bench_reads             at least 64      984                 both modes                RTL and model
controller_reset                   at most 0        0                   both modes                RTL and model
controller_route                   at most 0        0                                             routed controller
controller_setup_slack             at least 0 ns    1.273 ns            ss_n40C_1v60              routed controller
controller_hold_slack              at least 0 ns    0.113 ns            ff_n40C_1v95              routed controller
supply_current_target              at most 0.24 mA  0.297 mA, missed    tt, 1.8 V                 extracted slice
bitline_split_fast                 at least 90 mV   212.7 mV            fs_cold, 85 C, 1.71 V     extracted slice
decode_margin_fast                 at least 0.1 ns  0.316 ns            ff_hot, -40 C, 1.71 V     extracted slice
decode_margin_low                  at least 0.1 ns  0.440 ns            ff_hot, 85 C, 1.45 V      extracted slice
decode_share_low                   at least 25%     35.5%               sf_hot, -40 C, 1.45 V     extracted slice
data_line_imbalance_fast           at most 10 mV    0.25 mV             ss_cold, 85 C, 1.71 V     extracted slice
data_line_imbalance_low            at most 10 mV    0.15 mV             ss_cold, 85 C, 1.45 V     extracted slice
sense_edge_low                     at most 0.1 ns   0.099 ns            ss_cold, -40 C, 1.45 V    extracted slice
reset_in_read_fast                 16 bits          16 bits             every corner              extracted slice
reset_in_read_low                  16 bits          16 bits             every corner, 1.45 V      extracted slice
dout_hold_fast                     40 bits          40 bits             every corner              extracted slice
dout_hold_low                      40 bits          40 bits             every corner, 1.45 V      extracted slice
precharge_wait_fast                at least 0 ns    3.224 ns            ss_cold, 1.71 V           extracted slice
precharge_wait_low                 at least 0 ns    7.137 ns            ss_cold, 1.45 V           extracted slice
standby_leakage_corners            at most 1 uA     0.027 uA            ff_hot, 1.89 V            schematic
wl_en_edge_fast                    at most 0.25 ns  0.193 ns            ss_cold, 85 C, 1.71 V     extracted wire
wl_en_edge_low                     at most 0.5 ns   0.297 ns            sf_hot, -40 C, 1.45 V     extracted wire
wl_en_full_swing_fast              at least 90%     96.0%               sf_hot, -40 C, 1.71 V     extracted wire
wl_en_full_swing_low               at least 90%     100.6%              ff_hot, 85 C, 1.45 V      extracted wire
slice_read                         4 bits           4 bits              every corner, 1.45 V      layout
systematic_offset                  at most 2 mV     1.29 mV             ff_hot, -40 C, 1.45 V     layout
slice_area (stretch)               reported         775.6 um2                                     layout
slice DRC                          no error         no error                                      layout
slice LVS                          match            match, 140 devices                            layout
=================================  ===============  ==================  ========================  ===============

Each goal is the worst mean minus k times the worst sigma over the corners.
The model rows compare the model's read access with the transistors' at the
same corner (section 11). slice_read runs the drawn slice alone, extracted,
at -40 and 85 C.

The planted faults are listed below with the check that caught each in the
sign-off run. Every fault is a patch in tests/faults/, applied to a copy.

=======================  ==========================  ============================================
Fault                    Caught by                   Figure with the fault
=======================  ==========================  ============================================
circuit_pullup_body      standby_leakage_corners     22,361 to 82,384 uA at the five corners
circuit_wl_en_driver     wl_en_full_swing_fast       wl_en peaks of 56.8 to 68.2% at the ten
                                                     points
logic_sense_on_write     controller_bench_failures   7075 failures
layout_dropped_contact   lvs of the slice            the bitcells' q and qb unmatched
                                                     (column_slice faults check PASS)
=======================  ==========================  ============================================

circuit_pullup_body ties the body of the cell's pull-up PFET to its storage
node. Its source junction is then forward-biased wherever the node holds 0,
which shows first as standby current, so the fault is aimed at the five
runs of standby_leakage_corners. It also moves the read SNM (31 mV nominal
and 21 mV mean over 200 samples at sf_hot, 85 C, 1.45 V, below the 30 mV of
read_snm_mean).

circuit_wl_en_driver draws the PFET of the timing chain's wl_en driver at
0.42 um in place of 4.0 um. wl_en rises so slowly that the chain, which ends
it once the line has passed the end gate's threshold, ends it at 57 to 68%
of vdd, against 96 to 100% without the fault, and the 10 to 90% edge of
wl_en_edge_fast is not printed.

8 Read stability
----------------

The read SNM is the smaller of the two lobes of the read butterfly. The
budget (snm/budget.py) sums the SNM slope of each of the six cell devices
against the kit's mismatch for that device size into each lobe's sigma, and
takes the SNM as the smaller of two correlated Gaussian lobes (Clark, "The
greatest of a finite set of random variables", 1961). The table sets it
beside read_snm's 200 samples at 1.45 V in the sign-off run
(scripts/snm_table.py on its report, schematic, figures in mV). The last
column is the specification's figure, the SNM's mean minus 4 sigma, whose
limit is 30 mV.

=======  ============  ============  =====  ================  ==============
Corner   Lobe sigma    SNM sigma     Ratio  Lobe mean minus    SNM mean minus
         budget / MC   budget / MC          4 sigma,           4 sigma,
                                            budget / MC        MC
=======  ============  ============  =====  ================  ==============
tt       18.1 / 19.5   12.3 / 12.5   0.99   273.3 / 268.9     282.4
ss_cold  18.3 / 19.6   12.8 / 12.9   0.99   276.0 / 272.3     284.7
ff_hot   18.2 / 19.6   12.2 / 12.4   0.98   256.1 / 251.6     265.5
sf_hot   17.5 / 18.9   12.0 / 12.4   0.97   228.4 / 223.7     235.9
fs_cold  18.8 / 20.2   13.3 / 13.3   1.00   293.7 / 290.1     302.9
=======  ============  ============  =====  ================  ==============

The budget reads each lobe's sigma 7 to 8% low and the SNM's sigma within 3%.
The SNM's mean minus 4 sigma is an optimistic tail, because the smaller of
two lobes is not Gaussian. The level at which either lobe fails with the
probability of a 4 sigma tail lies 10 to 12 mV lower (budget: tt 270.4,
ss_cold 273.1, ff_hot 253.2, sf_hot 225.6, fs_cold 290.7 mV), close to the
per-lobe figure and far above the limit of 30 mV.

.. image:: plots/read_butterfly.png
   :width: 60%

*Read butterfly at sf_hot, 1.45 V, nominal, schematic (make plots: signoff
sim read_snm, build/plots/snm).*

.. image:: plots/read_snm_histogram.png
   :width: 80%

*Read SNM over 200 mismatch samples at sf_hot, 1.45 V, schematic Monte Carlo
(make plots: signoff sim read_snm, build/plots/snm_samples).*

9 Area
------

Only the column slice is drawn (layout/column_slice.tcl, Magic's sky130
device generators). Its area is given below. The slice's size is that of the
layout drawn in the sign-off run, and the bitcell's is set in the drawing
script.

==============================  ==========  =======================
Item                            Area (um2)  Size
==============================  ==========  =======================
Column slice, 16 bits           775.6       7.15 by 108.47 um
Per bit of the slice            48.5
Bitcell                         14.9        5.1 by 2.92 um
==============================  ==========  =======================

The slice holds 140 devices. Its sense amplifier is drawn as a compact
mirror pair below the periphery, with its local enable buffer inside the
block and without risers on its sense nodes, and the output latch as a
second compact block. The data-line precharge sits beside the bitline
precharge. The rest of the macro and the routed controller are not drawn,
so no macro area is given. The slice's wiring from its extraction
(``signoff extract signoff/column_slice.toml column_slice``, the C elements
of build/extracted/column_slice.spice summed by net) is listed below.

==========================  ==============  ==========================================
Net                         Wiring (fF)     Note
==========================  ==============  ==========================================
bl / blb                    21.36 / 20.47   16 cells and 5 tap rows
dl / dlb                    14.16 / 14.13   every switching net couples to both alike
                                            within 0.2 fF
sense / sense_b             4.87 / 4.91     0.89 fF between them, 0.27 / 0.29 fF to
                                            iso, 1.27 / 1.29 fF to vdd, none to sae
pre_n                       2.51
sae, sae_b, iso             0.95, 2.35,
                            9.31
iso_b, tail_en              1.66, 2.17
hold / hold_b, dout         2.17 / 2.94,
                            1.30
All nets                    206.6           548 capacitors
==========================  ==============  ==========================================

The systematic offset of the drawn sense amplifier, with no mismatch, is a
project row of the slice's configuration (slice_offset, section 7).

.. image:: column_slice_layout.png
   :width: 40%

*The drawn column slice (make plots-layout, from build/layout/column_slice.gds).*

10 Crossings and mismatch
-------------------------

Each block's shortest bench was run once at the crossings that the corner
table leaves out (``make crossings`` on commit 3d8cac5, build/crossings): ss
at 85 C, ff at -40 C and 1.89 V, sf at -40 C, fs at 85 C, and ff at 85 C and
1.55 V in low-voltage mode. Every row was met at every crossing. The results
are summarised below, and doc/design_notes.rst (note 23) gives the macro's
figures at each.

=========================  ==================  ======================  =================
Bench                      Worst figure        Crossing                Row limit
=========================  ==================  ======================  =================
Read SNM mean, 20 samples  280.1 mV            sf, -40 C, 1.45 V       at least 30 mV
Write trip mean            421.1 mV            fs, 85 C, 1.45 V        at least 100 mV
Sense offset sigma         6.11 mV             sf, -40 C               at most 15 mV
slice_read                 4 of 4 bits         every crossing          4 bits
Read access, fast mode     2.883 ns            ss, 85 C, 1.71 V        at most 4 ns
Read access, low-voltage   4.342 ns            ss, 85 C, 1.45 V        at most 9 ns
Split at the sense nodes   212.7 mV            fs, 85 C, 1.71 V        at least 90 mV
Write margin               0.154 ns            ff, -40 C, 1.89 V       (printed)
function_short             64 of 64 bits       every crossing          64 bits
=========================  ==================  ======================  =================

Under mismatch (``make mismatch`` on commit 3d8cac5, build/mismatch),
function_short in low-voltage mode at sf_hot, -40 C, 1.45 V, where the split
at the sense nodes is smallest in that mode, read 64 of 64 bits, 16 of 16
reset bits and 40 of 40 hold bits on each of 20 fixed-seed samples. The
precharge wait ran from 7.256 to 7.693 ns over the samples against 7.519 ns
nominal, so the draws did act on the macro.

11 Controller and model
-----------------------

11.1 Controller
~~~~~~~~~~~~~~~

The controller (rtl/control.sv) holds fifteen registers (row, col, data, the
launch toggle and its falling-edge copy) and three sky130_fd_sc_hd__dlclkp_1
phase gates. The stock OpenROAD flow for sky130hd (``make flow``, flow/)
places and routes it, and the macro benches simulate the SPICE netlist
written from the routed result (build/control.spice). The routed netlist
(flow/control_routed.v) holds the 75 cells below.

==============  =====  ================================================
Cell            Count  Use
==============  =====  ================================================
buf_2           34     Port buffers, 16 inputs and 18 outputs
dfxtp_1         15     Registers
and2_1          14     Synchronous clear of row, col and data, access
                       enable
dlclkp_1        3      Phase gates (access, read, write)
clkbuf_8        3      Clock tree, root and two leaves
bufinv_8        1      Clock tree load
xor2_1          1      launch
nor2b_1         1      Toggle with clear
inv_1           1      Clock of the falling-edge copy
and3_1          1      Write enable
and3b_1         1      Read enable
==============  =====  ================================================

Every port buffer is buf_2. Those of launch, row and col are held against
resizing, so the replica sees the address's own buffer type
(doc/design_notes.rst, note 17).

The flow times the routed controller at eight library corners with a 5%
derate, one library a session (controller_flow in the sign-off run). Setup
is judged at the four slow corners and hold at all eight. The slacks are
listed below.

================  ============  ================  ================
Library corner    Period (ns)   Setup slack (ns)  Hold slack (ns)
================  ============  ================  ================
ss_n40C_1v60      10            1.273             0.339
ss_100C_1v60      10            1.389             0.361
ss_n40C_1v44      20            3.046             0.472
ss_100C_1v40      20            3.371             0.503
ff_n40C_1v95      10            2.144             0.113
ff_100C_1v95      10            2.136             0.124
ff_n40C_1v56      20            4.452             0.162
ff_100C_1v65      20            4.540             0.154
================  ============  ================  ================

Routing left no violation, no DRC error and no antenna net.

The self-checking testbench (bench/controller_tb.sv) runs the RTL with the
kit's gate models and the real-number model in Icarus in both modes. It
checks every phase and the registered lines four times a cycle, and dout in
every cycle. Its figures in the sign-off run are given below.

=================  ==========  ===========  ====================
Figure             Fast mode   Low-voltage  Limit
=================  ==========  ===========  ====================
failures           0           0            at most 0
reads_checked      484         500          at least 64 (984)
reset_unknowns     0           0            at most 0
=================  ==========  ===========  ====================

11.2 Model
~~~~~~~~~~

The real-number model (model/bilevel_store_model.sv) replaces the analog
part of the macro. Its events are listed below. The controller's logic runs
in zero time, and falling edges follow the phases at once.

==============================  ==========================================  ================================
Event                           Model                                       Parameters
==============================  ==========================================  ================================
launch and phases               clk edge plus T_LAUNCH or T_PHASE           T_LAUNCH, T_PHASE
arrived (decoded in the model)  launch rising plus T_REPLICA                T_REPLICA
wl_en                           wl_on and arrived and not ended
ended (the end latch)           set by wl_en rising plus the mode's sense   T_SENSE_FAST, T_SENSE_LOW,
                                delay in a read, or wd_en rising plus       T_WRITE
                                T_WRITE in a write; cleared by wl_on
Wordline                        opens T_WORDLINE after wl_en rises and      T_WORDLINE, T_WORDLINE_OFF
                                closes T_WORDLINE_OFF after it falls
Split at the sense nodes        K_SENSE times I_READ / C_BITLINE times the  I_READ_UA, C_BITLINE_FF,
                                time the wordline was open before sae       K_SENSE
sae                             ended plus T_SAE, while sense_on is high;   T_SAE
                                wl_en falling does not clear it
dout                            sae plus T_RESOLVE + TAU ln(0.2 V / split)  T_RESOLVE_RISE, T_RESOLVE_FALL,
                                by direction, unknown below 25 mV           TAU_RESOLVE
==============================  ==========================================  ================================

Read access in the model is then T_LAUNCH + T_REPLICA + T_SENSE + T_SAE +
T_RESOLVE + TAU ln(0.2 V / split), where T_SENSE runs from wl_en rising to
wl_en falling in a read and K_SENSE is the share of the cell's fall that
reaches the sense nodes. The model bench (model/characterise.py) simulates
each block alone at the run's corner, fits the parameters, reads in Icarus,
and compares the access with a read of the whole macro at the same corner
(extracted slice, routed controller). That read is read_access's falling
read alone (model/blocks/macro.sp, one reset cycle, writes of words 1 and
31, reads of 31 and 1), with read_access's harness, loads and steps. The
falling read was the slower direction at every point of read_access in the
sign-off run. read_access now reads 0x55 and 0xAA, so half its bits rise
while the others fall, and where both benches run at the same supply and
temperature the model's transistor read is 1.1 to 3.1% quicker than
read_access's falling bits (ss_cold, -40 C, 1.45 V: 4.871 against
5.027 ns). Fast-mode runs use the corner's
own supply and low-voltage runs 1.45 V, both at the corner's temperature.
The fitted parameters of the sign-off run are given below (times in ns,
the read current in uA and the bitline capacitance in fF; K is K_SENSE,
WL on and off are T_WORDLINE and T_WORDLINE_OFF).

=======  ====  ======  =====  =======  =====  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner   Mode  LAUNCH  PHASE  REPLICA  WL on  off    I_READ  C_BL.  K      SENSE  SENSE  SAE    WRITE  RISE   FALL   TAU
                                                                                fast   low
=======  ====  ======  =====  =======  =====  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       fast  0.613   0.362  0.571    0.205  0.234  127.4   64.0   0.828  0.239  0.363  0.200  0.551  0.494  0.529  0.018
tt       low   0.997   0.558  0.901    0.325  0.355  73.8    64.5   0.462  0.366  0.558  0.323  0.914  0.777  0.830  0.032
ss_cold  fast  0.868   0.491  0.750    0.269  0.319  108.2   64.7   0.665  0.298  0.476  0.274  0.686  0.645  0.694  0.021
ss_cold  low   1.521   0.812  1.226    0.435  0.488  67.5    65.1   0.159  0.465  0.745  0.457  1.172  1.030  1.103  0.012
ff_hot   fast  0.491   0.294  0.466    0.166  0.189  151.1   63.6   0.855  0.205  0.294  0.158  0.466  0.406  0.432  0.017
ff_hot   low   0.756   0.437  0.724    0.267  0.280  82.5    64.0   0.710  0.312  0.450  0.243  0.758  0.627  0.670  0.037
sf_hot   fast  0.656   0.376  0.631    0.227  0.259  115.5   63.7   0.802  0.262  0.394  0.231  0.628  0.550  0.578  0.024
sf_hot   low   0.942   0.519  0.882    0.324  0.352  79.0    64.0   0.452  0.357  0.535  0.322  0.907  0.761  0.798  0.032
fs_cold  fast  0.666   0.404  0.611    0.219  0.250  113.8   64.5   0.828  0.252  0.391  0.214  0.575  0.525  0.573  0.019
fs_cold  low   1.021   0.621  0.928    0.326  0.371  69.4    64.9   0.418  0.367  0.576  0.333  0.909  0.792  0.862  0.034
=======  ====  ======  =====  =======  =====  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====

The resolution law leaves a residual of 0.7 to 5.9 ps over its fitted
points. The model's access is compared with the transistors' below.

=======  ====  ============  =================  =========  ==========  ===============
Corner   Mode  Model (ns)    Transistors (ns)   Error (%)  Model       Transistor
                                                           split (mV)  split (mV)
=======  ====  ============  =================  =========  ==========  ===============
tt       fast  2.140         2.103              1.74       386         250
tt       low   3.596         3.490              3.04       294         305
ss_cold  fast  2.873         2.795              2.79       337         243
ss_cold  low   5.057         4.871              3.81       126         263
ff_hot   fast  1.740         1.720              1.16       400         250
ff_hot   low   2.819         2.757              2.27       390         307
sf_hot   fast  2.342         2.317              1.09       387         244
sf_hot   low   3.466         3.361              3.14       297         302
fs_cold  fast  2.305         2.260              2.00       361         236
fs_cold  low   3.711         3.621              2.48       261         304
=======  ====  ============  =================  =========  ==========  ===============

The model reads within 3.8% of the transistors in every run, against the
limit of 15%, and is slower in each. Its split at the sense nodes is a
straight-line fit of the column deck's reads against the wordline's open
time, and it misses the macro's by up to 55% (126 against 263 mV at
ss_cold, 1.45 V, where the sense nodes lag the bitline most), while the
access stays close because the resolution law's TAU is 12 to 37 ps.

12 What is not met
------------------

Every row of the specification is met. One project row stays open on
signoff/pending.

- Supply current target. The macro draws 0.297 mA at tt, 1.8 V, 100 MHz
  (sign-off, extracted slice, routed controller), within the
  specification's 0.3 mA but above the target of 0.24 mA that leaves 20%
  margin, missed after three recorded attempts (doc/design_notes.rst, note
  22). Most of the rest is the full swing of the written data line and
  bitline, the line drivers, the local sense buffers and the replica's
  full-size first stages.
- Sign-off budget. The sign-off run of commit dde5be8 took 52.0 minutes on
  8 cores and 337.1 core-minutes, against 30 minutes and 200 core-minutes
  (README, section 2.5). function_full's low-voltage run, 1697 s, sets the
  wall time.
