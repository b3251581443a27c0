# bilevel-store

bilevel-store is a 256-bit six-transistor SRAM macro on SKY130, organised as
32 words of 8 bits in a 16 by 16 array with a 2:1 column mux. It is the packet
and configuration buffer of a low-power radio. A static mode pin selects fast
mode (1.71 to 1.89 V, 100 MHz) or low-voltage mode (1.45 to 1.55 V, 50 MHz).
Temperature runs from -40 to 85 C. Nothing is trimmed, so every margin is raw.

Every analog block is hand-written transistor-level SPICE on the kit's
sky130_fd_pr devices. The controller is SystemVerilog, taken through the
stock OpenROAD flow on sky130_fd_sc_hd cells, and every macro bench
simulates its routed netlist as the kit's transistor netlists. A
real-number SystemVerilog model of the analog part, fitted from block runs
at each corner, reads within 3.8% of the transistors. The
design sets itself apart by a per-transistor sensitivity budget for read SNM
(snm/), which sums the SNM slope of each of the six cell devices against the
kit's own mismatch for that device size.

## 1 Block diagram

The controller decides the phases of each cycle from the clock edges, and the
timing chain delays their rising edges and drives the array lines on vdd. A
read's wordline is ended by the chain once the cells have built a designed
split, about 0.25 ns after it opens in fast mode, and sae fires a decoder
delay later, when the wordline has closed. A write's wordline is ended a
write delay after wd_en. In each slice a local buffer turns sae into a sharp
isolation edge and enables the sense amplifier's tail two stages later, and
the data lines are precharged and equalised beside the bitlines.

```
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
```

The views of the macro are listed below.

| View | Files | Made by |
|---|---|---|
| Schematics | circuit/*.spice, one subcircuit a file | hand-written, except row_decoder, column_core, column and bilevel_store (scripts/write_netlists.py) |
| Layout | layout/column_slice.tcl, doc/column_slice_layout.png | Magic in batch (`make layout`), picture by `make plots-layout` |
| Controller RTL | rtl/control.sv | hand-written |
| Routed controller | flow/control_routed.v (committed), build/control.spice | the stock OpenROAD flow (`make flow`), SPICE by write_cdl and scripts/cdl_to_spice.py |
| Real-number model | model/bilevel_store_model.sv | hand-written, parameters fitted at each corner by the model bench |
| Datasheet | doc/datasheet.rst, doc/plots/*.png | hand-written from the runs it names, plots by `make plots` |
| Design review and notes | doc/design_review.rst, doc/design_notes.rst | hand-written |

## 2 Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone
of commit b0333d6, made on 2026-12-26 (`signoff run
signoff/bilevel_store.toml` and `signoff run signoff/column_slice.toml`,
report.json of each), which ran each row at every corner of its limits file:
tt, ss_cold, ff_hot, sf_hot and fs_cold, with the timing rows at both -40
and 85 C. The macro benches (read access, split, decode margin, function,
supply and the model's transistor reads) simulate the drawn column slice
extracted (capacitance only) in all eight slices and the controller written
from its routed netlist, with the eight neighbouring columns, the decoder and
the timing chain as schematics. chain_timing runs the timing chain alone into
its line loads, with the drawn slice's extracted wire on sae, pre_n and
wd_en. The standby leakage runs the array's sixteen schematic columns,
because the drawn slice has a single supply for its column, write driver and
sense amplifier (doc/design_notes.rst, note 20). The cell, sense amplifier
and SNM budget rows run on the schematic. Monte Carlo rows use 200 samples
(100 for the sense amplifier) with signoff's fixed seeds.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| Read SNM, mean, 1.45 V | at least 30 mV | 285.4 mV | sf_hot | read_snm, schematic |
| Read SNM, sigma, 1.45 V | at most 173 mV | 13.3 mV | fs_cold | read_snm, schematic |
| Read SNM, mean minus 4 sigma (goal) | at least 30 mV | 232.2 mV | worst mean and sigma | read_snm, schematic |
| Write trip, mean, 1.45 V | at least 100 mV | 430.8 mV | fs_cold | write_trip, schematic |
| Write trip, sigma, 1.45 V | at most 337 mV | 26.9 mV | ss_cold | write_trip, schematic |
| Write trip, mean minus 4 sigma (goal) | at least 100 mV | 323.1 mV | worst mean and sigma | write_trip, schematic |
| SNM budget, sigma of the SNM (stretch) | reported | 12.3 mV | all corners | snm_budget, schematic |
| Read access, fast mode | at most 4 ns | 2.883 ns | ss_cold, 85 C, 1.71 V | read_access, extracted slice |
| Read access, low-voltage mode | at most 9 ns | 5.027 ns | ss_cold, -40 C, 1.45 V | read_access, extracted slice |
| Split at the sense nodes, 1.45 V (bitline_split_low) | at least 90 mV | 235.8 mV | sf_hot, -40 C | read_access, extracted slice |
| Sense offset sigma | at most 15 mV | 6.20 mV | fs_cold, 1.89 V | sense_offset, schematic |
| Supply current, 100 MHz, 1.8 V | at most 0.3 mA | 0.297 mA | tt | supply_current, extracted slice |
| Supply current target, 20% margin (project row) | at most 0.24 mA | 0.297 mA, missed | tt | supply_current, extracted slice |
| Array standby leakage, 1.89 V, 85 C (stretch) | at most 1 uA | 0.027 uA | ff_hot | standby_leakage, schematic |
| Array standby leakage at every corner (project row) | at most 1 uA | 0.027 uA | ff_hot | standby_leakage, schematic |
| Checkerboard and inverse, 32 words | 512 bits | 512 bits | tt, both modes | function_full, extracted slice |
| Words 0, 1, 30, 31, fast mode | 64 bits | 64 bits | every corner | function_short, extracted slice |
| Words 0, 1, 30, 31, low-voltage mode | 64 bits | 64 bits | every corner | function_short, extracted slice |
| Model against the transistors, fast mode | at most 15% | 2.79% | ss_cold | model, extracted slice |
| Model against the transistors, low-voltage mode | at most 15% | 3.81% | ss_cold, 1.45 V | model, extracted slice |
| Controller testbench, failed checks | 0 | 0 | both modes | controller, RTL and model |
| Controller testbench, reads checked | at least 64 | 984 | both modes | controller, RTL and model |
| Controller reset, unknown outputs | 0 | 0 | both modes | controller, RTL |
| Controller routing violations | 0 | 0 | | controller_flow, routed |
| Controller setup slack, 5% derate | at least 0 ns | 1.273 ns | ss_n40C_1v60 | controller_flow, routed |
| Controller hold slack, 5% derate | at least 0 ns | 0.113 ns | ff_n40C_1v95 | controller_flow, routed |
| Split at the sense nodes, 1.71 V (bitline_split_fast, project row) | at least 90 mV | 212.7 mV | fs_cold, 85 C | read_access, extracted slice |
| Decode margin, fast mode (project row) | at least 0.1 ns | 0.316 ns | ff_hot, -40 C | read_access, extracted slice |
| Decode margin, low-voltage mode (project row) | at least 0.1 ns | 0.440 ns | ff_hot, 85 C | read_access, extracted slice |
| Decode margin share at sf_hot and fs_cold, -40 C, 1.45 V (project row) | at least 25% | 35.5% | sf_hot | read_access, extracted slice |
| Data lines apart at the clock edge (project rows) | at most 10 mV | 0.25 mV fast, 0.15 mV low | ss_cold, 85 C | read_access, extracted slice |
| Isolation edge, ss_cold and sf_hot, -40 C, 1.45 V (project row) | at most 0.1 ns | 0.099 ns | ss_cold | read_access, extracted slice |
| Reset during a read keeps words 0 and 1 (project rows) | 16 bits | 16 bits | every corner, both modes | function_short, extracted slice |
| dout holds through writes and idle cycles (project rows) | 40 bits | 40 bits | every corner, both modes | function_short, extracted slice |
| Precharge waits for wl_en (project rows) | at least 0 ns | 3.224 ns fast, 7.137 ns low | ss_cold | function_short, extracted slice |
| wl_en 10 to 90% rise, fast mode, 1.71 V (project row) | at most 0.25 ns | 0.193 ns | ss_cold, 85 C | chain_timing, extracted wire |
| wl_en 10 to 90% rise, low-voltage mode, 1.45 V (project row) | at most 0.5 ns | 0.297 ns | sf_hot, -40 C | chain_timing, extracted wire |
| wl_en peak, fast mode (project row) | at least 90% | 96.0% | sf_hot, -40 C | chain_timing, extracted wire |
| wl_en peak, low-voltage mode (project row) | at least 90% | 100.6% | ff_hot, 85 C | chain_timing, extracted wire |
| Slice read, rows 0 and 15, 1.45 V, -40 and 85 C | 4 bits | 4 bits | every corner | slice_read, extracted slice |
| Systematic offset of the drawn sense amplifier (project row) | at most 2 mV | 1.29 mV | ff_hot, -40 C, 1.45 V | slice_offset, extracted slice |
| Slice area (stretch) | reported | 775.6 um2 | | column_slice layout |

Every row of the specification is met. The supply current target of
0.24 mA, 20% under the specification's limit, stays on signoff/pending,
missed after three recorded attempts at 0.297 mA (doc/design_notes.rst,
note 22). All four planted faults were caught: circuit_pullup_body by
standby_leakage_corners (22,361 to 82,384 uA at the five corners),
circuit_wl_en_driver by wl_en_full_swing_fast (wl_en peaks of 56.8 to
68.2%), logic_sense_on_write by controller_bench_failures (7075 failures),
and the slice's layout_dropped_contact by its lvs. The datasheet
(doc/datasheet.rst) gives the figures over corners.

### 2.1 The column slice

The slice (column_slice: 16 cells, the bitline and data-line precharge, one
mux leg, the write driver and the sense amplifier that it shares with its
neighbour) is drawn by layout/column_slice.tcl with Magic's sky130 device
generators. It has zero DRC errors in Magic's rules and the kit's KLayout
deck, and its 140 devices and 27 ports match the schematic in LVS. Its area
is 775.6 um2 (7.15 by 108.47 um), or 48.5 um2 for each of its 16 bits, of
which the bitcell itself takes 14.9 um2 (5.1 by 2.92 um). The sense
amplifier, with its local enable buffer, is drawn as a compact mirror pair
without risers on its sense nodes, and the output latch as a second compact
block. Capacitance extraction of the drawn layout (`signoff extract
signoff/column_slice.toml column_slice`, summed by net over the capacitors
of build/extracted/column_slice.spice) gives 206.6 fF of wiring, with 21.4
and 20.5 fF on bl and blb, 14.2 and 14.1 fF on dl and dlb, 4.87 and 4.91 fF
on the two sense nodes (1.27 and 1.29 fF of it to vdd, 0.27 and 0.29 fF to
iso, none to sae), 9.3 fF on iso and 2.5 fF on pre_n. Every net that
switches couples to dl and dlb within 0.2 fF of each other. The drawn sense
amplifier's own offset, with no mismatch, is at most 2 mV at every corner
and both temperatures (systematic_offset). doc/column_slice_layout.png
(`make plots-layout`) shows the slice.

### 2.2 Read SNM budget beside the Monte Carlo

The budget (snm/budget.py) predicts each lobe's sigma from the SNM slope of
each cell device and the kit's mismatch for its size, and the SNM's mean and
sigma as the smaller of two correlated lobes (Clark, "The greatest of a finite
set of random variables", 1961). The table compares it with read_snm's 200
samples at 1.45 V, from one run of the read SNM rows (`signoff run` of those
rows alone, `scripts/snm_table.py` on its report), on the schematic.

| Corner | Lobe sigma, budget / MC (mV) | Ratio | SNM sigma, budget / MC (mV) | Ratio | Lobe mean - 4 sigma, budget / MC (mV) | Smaller lobe mean - 4 sigma, budget / MC (mV) |
|---|---|---|---|---|---|---|
| tt | 18.1 / 19.5 | 0.93 | 12.3 / 12.5 | 0.99 | 273.3 / 268.9 | 283.1 / 282.4 |
| ss_cold | 18.3 / 19.6 | 0.93 | 12.8 / 12.9 | 0.99 | 276.0 / 272.3 | 284.9 / 284.7 |
| ff_hot | 18.2 / 19.6 | 0.93 | 12.2 / 12.4 | 0.98 | 256.1 / 251.6 | 266.6 / 265.5 |
| sf_hot | 17.5 / 18.9 | 0.92 | 12.0 / 12.4 | 0.97 | 228.4 / 223.7 | 237.8 / 235.9 |
| fs_cold | 18.8 / 20.2 | 0.93 | 13.3 / 13.3 | 1.00 | 293.7 / 290.1 | 302.4 / 302.9 |

The smaller lobe's mean minus 4 sigma is an optimistic tail, since the
minimum of two lobes is not Gaussian. The level at which either lobe fails
with the probability of a 4-sigma tail lies 10 to 12 mV lower (tt 270.4,
ss_cold 273.1, ff_hot 253.2, sf_hot 225.6, fs_cold 290.7 mV), close to the
per-lobe mean minus 4 sigma.

### 2.3 Sense timing at the counted reads

The table below gives read_access's figures at every point of the sign-off
run, from the post.log of each run folder, the worst over the eight bits and
the two counted reads. The splits are taken when the isolation has closed
(iso at 90% of vdd in each slice) at the sense nodes, the data lines and the
bitlines of the drawn column. The swing is vdd less the lower bitline of the
selected (drawn) and the half-selected (neighbouring) column as the wordline
falls through 10%. The isolation edge is iso's 10 to 90% rise, and the tail
starts (tail_en at 10%) the given time after iso reaches 90%. The dip is the
high-side data line's fall over a tenth of the period from iso's 10%
crossing (negative: it rose). The data lines' distance from each other and
from vdd is taken at the clock edge and, as their offset, when the wordline
opens. The write margin runs from the last flipped cell of words 1 and 31
settling within 10% of its rail to its wordline falling through vdd/2.

| Mode | Corner | Temp (C) | Access (ns) | Split: sense nodes / data lines / bitlines (mV) | Swing: selected / half-selected (mV) | Isolation edge (ns) | Tail after iso (ps) | Dip (mV) | Data lines at the edge / as the wordline opens (mV) | Decode margin: col rising / falling (ns), least share (%) | Write margin (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast, 1.71 V | tt | -40 | 2.352 | 241 / 354 / 401 | 483 / 910 | 0.064 | 34 | -13.2 | 0.02 / 1.5 | 0.450 / 0.369, 34.8 | 0.246 |
| fast, 1.71 V | tt | 85 | 2.366 | 224 / 302 / 322 | 374 / 773 | 0.069 | 35 | -12.3 | 0.17 / 1.3 | 0.419 / 0.380, 36.0 | 0.302 |
| fast, 1.71 V | ss_cold | -40 | 2.857 | 240 / 337 / 383 | 476 / 890 | 0.062 | 51 | -3.8 | 0.09 / 1.6 | 0.556 / 0.450, 34.3 | 0.302 |
| fast, 1.71 V | ss_cold | 85 | 2.883 | 224 / 289 / 306 | 357 / 739 | 0.066 | 52 | -1.9 | 0.25 / 1.1 | 0.507 / 0.455, 34.8 | 0.351 |
| fast, 1.71 V | ff_hot | -40 | 1.977 | 243 / 375 / 437 | 519 / 975 | 0.050 | 28 | -4.7 | 0.04 / 1.7 | 0.394 / 0.316, 35.6 | 0.193 |
| fast, 1.71 V | ff_hot | 85 | 2.017 | 232 / 327 / 353 | 404 / 839 | 0.053 | 27 | -9.2 | 0.13 / 1.4 | 0.364 / 0.321, 35.8 | 0.217 |
| fast, 1.71 V | sf_hot | -40 | 2.470 | 238 / 372 / 491 | 623 / 1049 | 0.063 | 29 | -8.3 | 0.04 / 1.7 | 0.510 / 0.386, 34.6 | 0.220 |
| fast, 1.71 V | sf_hot | 85 | 2.345 | 239 / 339 / 370 | 446 / 879 | 0.068 | 27 | -6.1 | 0.16 / 1.2 | 0.438 / 0.379, 36.1 | 0.471 |
| fast, 1.71 V | fs_cold | -40 | 2.297 | 235 / 309 / 333 | 395 / 794 | 0.054 | 44 | -5.0 | 0.10 / 1.3 | 0.415 / 0.377, 36.2 | 0.237 |
| fast, 1.71 V | fs_cold | 85 | 2.414 | 213 / 270 / 283 | 320 / 688 | 0.061 | 43 | -3.6 | 0.18 / 1.0 | 0.404 / 0.388, 35.9 | 0.235 |
| low, 1.45 V | tt | -40 | 3.837 | 266 / 352 / 752 | 870 / 1234 | 0.078 | 59 | -2.2 | 0.05 / 1.4 | 0.755 / 0.595, 36.0 | 0.360 |
| low, 1.45 V | tt | 85 | 3.428 | 310 / 401 / 463 | 553 / 1034 | 0.072 | 54 | -0.9 | 0.11 / 0.9 | 0.609 / 0.530, 36.7 | 0.335 |
| low, 1.45 V | ss_cold | -40 | 5.027 | 259 / 339 / 816 | 931 / 1265 | 0.099 | 78 | -5.4 | 0.09 / 1.3 | 0.989 / 0.785, 35.2 | 0.552 |
| low, 1.45 V | ss_cold | 85 | 4.342 | 319 / 404 / 481 | 573 / 1050 | 0.079 | 83 | -1.0 | 0.15 / 1.4 | 0.763 / 0.665, 35.5 | 0.403 |
| low, 1.45 V | ff_hot | -40 | 3.042 | 276 / 379 / 724 | 847 / 1240 | 0.066 | 41 | -5.1 | 0.03 / 1.2 | 0.605 / 0.480, 36.9 | 0.276 |
| low, 1.45 V | ff_hot | 85 | 2.810 | 303 / 405 / 468 | 559 / 1052 | 0.063 | 36 | -8.0 | 0.08 / 1.0 | 0.512 / 0.440, 37.3 | 0.292 |
| low, 1.45 V | sf_hot | -40 | 4.340 | 236 / 655 / 781 | 969 / 1374 | 0.096 | 42 | -1.1 | 0.03 / 1.5 | 0.933 / 0.679, 35.5 | 0.242 |
| low, 1.45 V | sf_hot | 85 | 3.438 | 302 / 416 / 596 | 713 / 1157 | 0.078 | 42 | -2.2 | 0.07 / 1.5 | 0.653 / 0.536, 37.0 | 0.323 |
| low, 1.45 V | fs_cold | -40 | 3.662 | 301 / 379 / 541 | 641 / 1085 | 0.067 | 76 | -6.2 | 0.06 / 1.0 | 0.653 / 0.599, 37.6 | 0.354 |
| low, 1.45 V | fs_cold | 85 | 3.529 | 306 / 366 / 393 | 460 / 930 | 0.067 | 71 | -4.5 | 0.12 / 0.8 | 0.579 / 0.561, 37.3 | 0.437 |

At tt, 1.8 V in fast mode, the supply point, the split at the sense nodes
was 248 mV with swings of 437 and 879 mV (`signoff sim ... read_access
--corner tt --at vdd=1.8` on the tree of commit 3d8cac5, build/dev/ra20_tt).
The weakest split is at fs_cold, 85 C in fast mode (212.7 mV) and at
sf_hot, -40 C in low-voltage mode (235.8 mV), against the design's 150 mV;
tt lies within 1.1 times of each. The read wordline is open 0.22 to 0.31 ns
in fast mode and 0.45 to 0.75 ns in low-voltage mode, and the write
wordline 0.66 to 0.95 and 0.98 to 1.53 ns (chain_timing, wl_en from rise to
fall).

### 2.4 Where the charge goes

The charge that each block draws in the write and the read cycles of
supply_current (tt, 1.8 V, 100 MHz, four pairs of a write and a read of the
same word, words 1, 14, 27 and 8 written with 0xAA and 0x55 in turn, so that
each write flips half of the word's cells) is given below, from a copy of
the deck with a supply for each block (`scripts/supply_split.py`, then
ngspice and `supply_split.py --report`). Before is the sign-off design of
commit 6031eba, after is the supply_current run folder of the sign-off run
of commit b0333d6. Each split's total agrees with its bench's current_ma
within 0.2%.

| Block | Write before (pC) | Read before (pC) | Write after (pC) | Read after (pC) | Average after (mA) |
|---|---:|---:|---:|---:|---:|
| Drawn slices | 1.294 | 1.751 | 1.393 | 1.123 | 0.1258 |
| Neighbour columns | 0.599 | 0.717 | 0.386 | 0.244 | 0.0315 |
| Decoder and wordline drivers | 0.270 | 0.152 | 0.270 | 0.142 | 0.0206 |
| Select driver | 0.132 | 0.000 | 0.160 | 0.001 | 0.0080 |
| Replica | 0.384 | 0.383 | 0.263 | 0.265 | 0.0264 |
| Line drivers | 0.386 | 0.566 | 0.432 | 0.390 | 0.0411 |
| Sense chain and local buffers | 0.082 | 0.080 | 0.096 | 0.766 | 0.0431 |
| Total | 3.145 | 3.652 | 2.999 | 2.931 | 0.2965 |

The write cycle took 5.66 pJ before and 5.40 pJ after, and the read cycle
6.57 pJ and 5.28 pJ, at 1.8 V: 0.67 pJ a bit written and 0.66 pJ a bit read
for the 8-bit word. The average split gives 0.2965 mA against the bench's
0.2970 mA. The local buffers take about 0.67 pC a read (8 slices) of the
sense chain's 0.77 pC, and the replica's two select copies and half-line
predecoder copy 0.26 pC a cycle. The neighbour columns' read charge fell
from 0.717 to 0.244 pC as their half-selected bitlines now swing about
0.8 V instead of the full rail; in writes they still swing fully.

The open SKY130 SRAM macros of the kit's sky130_sram_macros library, made by
the OpenRAM compiler ("OpenRAM: An Open-Source Memory Compiler"), give their
energy in their Liberty files as the internal power of clk0, the same for
reads and writes. At TT, 1.8 V, 25 C the files give the figures below for
each edge of clk0. They are compiler characterisations of macros 32 to 64
times larger, set beside this macro's simulated energy for scale only.

| Macro | Words by bits | Energy per clk0 edge (pJ) | Per bit of a word (pJ) |
|---|---|---:|---:|
| sky130_sram_1kbyte_1rw1r_8x1024_8 | 1024 by 8 | 9.39 | 1.17 |
| sky130_sram_1kbyte_1rw1r_32x256_8 | 256 by 32 | 9.59 | 0.30 |
| sky130_sram_2kbyte_1rw1r_32x512_8 | 512 by 32 | 13.81 | 0.43 |
| bilevel-store, read / write (this macro, whole cycle) | 32 by 8 | 5.28 / 5.40 | 0.66 / 0.67 |


### 2.5 Time and memory of the sign-off run

`.ci/run` on a clean clone of commit dde5be8 (2026-12-27) took 52.0 minutes
on 8 cores and 337.1 core-minutes over all run folders, over the budget of
30 minutes and 200 core-minutes, which stays on signoff/pending (sign-off
budget). The macro's spec check took 2853 s and its three planted faults
168 s. The column_slice configuration ran beside it on two jobs. The table
below gives each bench's and fault's runs, the sum of the times of its run
folders, the longest run and the peak memory that ngspice reported
(`scripts/run_times.py build/signoff/bilevel_store build/signoff/column_slice`,
on that run's folders). A run folder's time runs from the deck or command
line written first to the last file written.

| Bench or fault | Runs | Core-minutes | Longest run (s) | Peak memory (MB) |
|---|---|---|---|---|
| read_access | 20 | 90.6 | 328 | 2496 |
| function_short | 10 | 55.1 | 387 | 2493 |
| function_full | 2 | 54.7 | 1697 | 2494 |
| model | 10 | 45.2 | 283 | 2493 |
| sense_offset | 1000 | 33.8 | 3 | not printed |
| write_trip | 1000 | 13.9 | 2 | not printed |
| read_snm | 1000 | 12.3 | 1 | not printed |
| chain_timing | 20 | 5.5 | 19 | 657 |
| slice_read | 10 | 5.4 | 42 | 302 |
| fault circuit_pullup_body | 5 | 5.1 | 74 | 1668 |
| slice_offset | 10 | 4.4 | 33 | not printed |
| standby_leakage | 5 | 4.4 | 70 | 1668 |
| supply_current | 1 | 2.6 | 155 | 2493 |
| fault circuit_wl_en_driver | 10 | 2.2 | 16 | 658 |
| controller_flow | 1 | 1.4 | 87 | not printed |
| snm_budget | 5 | 0.4 | 6 | not printed |
| fault logic_sense_on_write | 1 | 0.0 | 0 | not printed |
| controller | 1 | 0.0 | 0 | not printed |
| Total | 3111 | 337.1 | | |

The circuits and decks are those of the sign-off run of commit b0333d6
(2026-12-26), which took 43.4 minutes and 247.9 core-minutes. The commits
since change documents, plots, comments and the measures' shared edge
function, not what ngspice runs. Even so this run took 36% more
core-minutes. The whole-macro benches took 19 to 63% more, the Monte
Carlo and slice benches 70 to 108% more, while chain_timing,
standby_leakage and the two circuit faults took 10 to 47% less. No cause
was measured. On a machine with 2 cores the runs of dde5be8 would take about
169 minutes, an estimate from the core-minutes since no run was made on 2
cores, which is over CI's 120 minutes. No run has been cut to win the time
back.

Against the run of commit 4faeb32 (183.2 core-minutes, 28.8 minutes), the
run of b0333d6 showed the chain-ended read costing ngspice more points:
function_full's low-voltage run took 1453 s against 973 s and set the wall
time, and read_access, the model and function_short grew by 10 to 14
core-minutes each. The standby benches grew with the sense amplifier's new
devices, and sense_offset with its longer sense window.

Each whole-macro run holds about 2.4 GB, so `make` runs at most
(MemAvailable - 2 GB) / 2.4 GB of them at once, and never more than the
cores. The step of each macro bench is set on purpose (doc/design_notes.rst,
notes 5 and 20): 1 ns where only bits are judged, and fine steps only in the
windows that read_access and the model's transistor read measure, checked
against 10 ps references.

### 2.6 Crossings and mismatch

The crossings (`make crossings`) and the whole-macro mismatch run (`make
mismatch`) run outside CI. Both were run on commit 3d8cac5, which has the
circuits and layout of the sign-off run, and their results are in
doc/design_notes.rst, note 23. Every row was met at every crossing (ss at
85 C, ff at -40 C and 1.89 V, sf at -40 C, fs at 85 C, and ff at 85 C and
1.55 V in low-voltage mode), with the cell and sense amplifier benches on
20 Monte Carlo samples, and function_short read every bit at each. Under
mismatch, 20 fixed-seed samples of function_short in low-voltage mode at
sf_hot, -40 C, 1.45 V, where the split at the sense nodes is smallest in
that mode, read every bit right.

### 2.7 Review cases and their cover

Each case of the design review (doc/design_review.rst, with the failing
case and fix of each) is covered by the runs below.

| Case | Covered by |
|---|---|
| R1 ce sampled by the clock gate | function_short (first write after reset, idle with we high), controller testbench |
| R2 wl_en against the row address | decode_margin_fast and decode_margin_low (read_access), function_short (word 1 then 30) |
| R3 column select against the write driver | decode_margin rows (sel and sel_n counted), function_short (word 0 then 1) |
| R4 shared lines loaded as in the macro | read_access runs the whole macro |
| R5 skewed corners named by the kit's letters | Monte Carlo rows at all five corners, `make crossings` (doc/design_notes.rst, note 13) |
| R6 controller timed at eight library corners | controller_flow (setup, hold, routing) |
| R7, R8 sign-off time and memory | run folders' times and peak memory of each bench (2.5) |
| R9 supply current | supply_current (met), supply_current_target (0.24 mA, missed, on signoff/pending), the supply split (2.4) |
| R10 split taken at the sense amplifier's inputs | tests/test_measure_access.py |
| R11 slice schematic without ideal capacitors | lvs of signoff/column_slice.toml |
| R12 counted reads in the drawn leg | read_access (measure/sequence.py) |
| R13 phase lines on vdd, not on kit cells | tests/test_macro_netlist.py, read_access (doc/design_notes.rst, note 18) |
| R14 precharge waits for wl_en | precharge_wait_fast and precharge_wait_low (function_short), read_access |
| R15 budget sigma against the Monte Carlo | snm_budget beside read_snm at each corner (2.2), tests/test_snm_minimum.py |
| C1 replica behind the routed clock tree and port buffers | decode_margin rows on the routed controller, note 18 |
| C2 reset during a read | reset_in_read_fast and reset_in_read_low (function_short), controller testbench |
| C3 dout held through writes | dout_hold_fast and dout_hold_low (function_short, function_full), controller testbench |
| R21 sign-off within 200 core-minutes and 30 minutes | `.ci/run` of commit 4faeb32: 183.2 core-minutes, 28.8 minutes on 8 cores (2.5, doc/design_notes.rst, note 20) |
| R27 leakage figure and its netlist | standby_leakage on the schematic columns, named so here and in the datasheet (note 20) |
| R28 input hold at clk and the supply current's pattern | supply_current for the pattern (datasheet 6). The hold is stated in datasheet 3 and run by no bench |
| R16 sense amplifier late, wordline open to the falling edge | bitline_split_low and bitline_split_fast (read_access, every corner, both temperatures), the swing at wordline close (2.3), supply_current |
| R17 slow sae lets the latch drain the data lines | sense_edge_low (read_access), sae_rise_ns and data_line_dip_mv at every point (2.3) |
| R18 heavy sense nodes | extraction of the slice (2.1), systematic_offset (slice_offset, column_slice configuration) |
| R19 data lines not equalised | data_line_imbalance_fast and data_line_imbalance_low (read_access), data_line_offset_mv (2.3) |
| R20 replica charging a full select load | decode_margin rows (read_access), the replica's charge in the supply split (2.4) |
| R22 split passed by the mux PFET alone | read_access's splits at the bitlines, data lines and sense nodes (2.3) |
| R23 weakest corner hot | bitline_split rows at -40 and 85 C, crossings (2.6, note 23) |
| R24 swing while the wordline closes | read_access's swing at wordline close, the supply split (2.3, 2.4) |
| R25 scaled replica ahead of the select line | decode_margin rows and decode_share_low, margins of each select direction (2.3) |
| R26 tail conducting before the isolation is off | isolation_overlap_ns at every point (2.3), at ff_hot 1.89 V (note 23) |

## 3 Tools and set-up

The project needs the machine's `signoff` command, which is its sign-off.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on signoff/pending, which CI prints. The other
tools are ngspice 45, OpenROAD with the OpenROAD-flow-scripts in $FLOW_HOME
(the controller's stock sky130hd flow, which runs Yosys with read_slang),
Icarus Verilog (the controller testbench and the model), Magic (the slice layout is drawn
by a batch script with Magic's own sky130 device generators), Netgen and
KLayout (through signoff's DRC and LVS), KLayout's Python module in
$PYTHON_EXE for the layout picture, and Python 3 with a virtual environment
that the Makefile builds (numpy, pytest, matplotlib). The kit is sky130A
under $PDK_ROOT.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Builds the controller netlist, the layout and the Python environment, then runs the whole macro at typical in both modes side by side, writing and reading words 0, 1, 30 and 31 with a reset and an idle cycle (function_short), in under 10 minutes from a fresh clone |
| `make sim-full` | The same with all 32 words (function_full), about a quarter of an hour of simulation |
| `make check` | Builds everything, runs the tests (`build/venv/bin/python -m pytest -q tests`) and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make flow` | Takes the controller through the stock OpenROAD flow and times it at the eight library corners |
| `make layout` | Draws the column slice into build/layout/column_slice.gds |
| `make plots-layout` | Writes doc/column_slice_layout.png from the drawn slice |
| `make crossings` | Runs each block's shortest bench once at the crossings of process, temperature and supply, outside CI (results in doc/design_notes.rst) |
| `make plots` | Runs the datasheet's plot benches and writes doc/plots/*.png, with access against corner from a sign-off run's folder (`PLOTS_REPORT`, named by `PLOTS_REPORT_COMMIT` and `PLOTS_REPORT_DATE`); a simulation that cannot run stops it |
| `make mismatch` | Runs function_short in low-voltage mode at 1.45 V, sf_hot and -40 C, where the split at the sense nodes is smallest, on 20 fixed-seed mismatch samples, outside CI |

`make` chooses the job count from the cores and the memory available, since
each whole-macro ngspice run holds about 2.4 GB (`MACRO_RUN_MB`, 2400 by
default, with 2 GB kept free).

CI runs `.ci/run`, which installs the Debian packages that the build uses and
calls `make -j4 check`, so that the Python environment, the controller's flow
and the layout build side by side.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One subcircuit a file. row_decoder, column and bilevel_store are typed out by scripts/write_netlists.py |
| bench/ | ngspice decks. bench/stimulus/ is typed out by scripts/write_stimulus.py from measure/sequence.py |
| rtl/ | The controller and its flow and netlist rules |
| flow/ | The controller's flow settings, constraints, timing script and routed netlist |
| model/ | The real-number model, its block decks and the characterisation of the model bench |
| layout/ | The Magic script that draws the column slice, and its make rules |
| snm/ | Read butterfly, largest nested square and the sensitivity budget |
| measure/ | Bench sequences and the waveform measurements of the macro benches |
| signoff/ | The configurations of the macro and of the drawn slice, the locked limits and the pending list |
| tests/ | pytest tests. tests/cases/ holds the project's own inputs |
| doc/ | Datasheet, design review and design notes |
