# bilevel-store

bilevel-store is a 256-bit six-transistor SRAM macro on SKY130, organised as
32 words of 8 bits in a 16 by 16 array with a 2:1 column mux. It is the packet
and configuration buffer of a low-power radio. A static mode pin selects fast
mode (1.71 to 1.89 V, 100 MHz) or low-voltage mode (1.45 to 1.55 V, 50 MHz).
Temperature runs from -40 to 85 C. Nothing is trimmed, so every margin is raw.

Every analog block is hand-written transistor-level SPICE on the kit's
sky130_fd_pr devices. The controller is SystemVerilog, synthesised to
sky130_fd_sc_hd cells and simulated as the kit's transistor netlists. The
design sets itself apart by a per-transistor sensitivity budget for read SNM
(snm/), which sums the SNM slope of each of the six cell devices against the
kit's own mismatch for that device size.

## 1 Block diagram

```
              clk rst_n ce we addr[4:0] din[7:0]
                          |
                 +--------v---------+   access, write
                 |  control (RTL)   |-----------------+
                 |  dfxtp, dlclkp   |                 |
                 +--+-----+------+--+          +------v-------+
         row[3:0]   | col |      | data[7:0]   | timing_chain |  replica flop, decoder
                    |     |      |             |  wl_en  sae   |  and select copies,
      +-------------v+  +-v------------+       |  wd_en pre_n  |  mode-selected sense delay
      | row_decoder  |  | select_driver|       +------+-------+
      | NAND2 predec.|  | sel, sel_n   |              |
      | NAND3 gated  |  +------+-------+              |
      +------+-------+         |                      |
             | row_n[15:0]     |                      |
      +------v---------+  +----v----------------------v-----------------------+
      | wordline_driver|  |  8 x ( column_slice + column )                     |
      | x16, 3 stages  |==|  column: 16 bitcells, precharge, column_mux leg    |
      +----------------+  |  slice:  column + write_driver + sense_amp         |
             wl[15:0]     +------------------------+---------------------------+
                                                   |
                                               dout[7:0]
```

## 2 Results

The figures below come from the schematic, with junction areas on every
project MOSFET and estimated wire loads. The column slice is not drawn yet, so
read access, bitline split and supply current are schematic figures with
estimated wire loads, not extracted ones. Every figure is from the sign-off
run of `.ci/run` on a clean clone on 2026-12-25 (`signoff run
signoff/bilevel_store.toml -j 8`, report.json), which ran each row at every
corner of the limits file: tt, ss_cold, ff_hot, sf_hot and fs_cold, with
read_access at both -40 and 85 C. Monte Carlo rows use 200 samples (100 for
the sense amplifier) with signoff's fixed seeds.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| Read SNM, mean minus 4 sigma, 1.45 V | at least 30 mV | 232.2 mV | worst mean (sf_hot) less 4 times worst sigma (fs_cold) | read_snm, schematic |
| Read SNM, mean minus 5 sigma, 1.45 V (stretch) | at least 30 mV | 218.8 mV | as above | read_snm, schematic |
| Write trip, mean minus 4 sigma, 1.45 V | at least 100 mV | 323.1 mV | worst mean (fs_cold) less 4 times worst sigma (ss_cold) | write_trip, schematic |
| SNM budget sigma, 1.45 V | reported | 17.5 to 18.8 mV | all corners | snm_budget, nominal, schematic |
| Read access, fast mode | at most 4 ns | 2.19 ns | ss_cold, -40 C, 1.71 V | read_access, schematic |
| Read access, low-voltage mode | at most 9 ns | 4.84 ns | ss_cold, -40 C, 1.45 V | read_access, schematic |
| Bitline split at sae, 1.45 V | at least 90 mV | 1480 mV | sf_hot, -40 C | read_access, schematic |
| Decode margin, fast mode (project row) | at least 0.1 ns | 0.237 ns | ff_hot corner at -40 C, 1.71 V | read_access, schematic |
| Decode margin, low-voltage mode (project row) | at least 0.1 ns | 0.328 ns | ff_hot corner at -40 C, 1.45 V | read_access, schematic |
| Sense offset sigma, 1.45 V | at most 15 mV | 5.90 mV | tt | sense_offset, schematic |
| Supply current, 100 MHz, 1.8 V | at most 0.3 mA | 0.257 mA | tt | supply_current, schematic |
| Array standby leakage, 1.89 V, 85 C (stretch) | at most 1 uA | 0.029 uA | ff_hot | standby_leakage, schematic |
| Checkerboard and inverse, 32 words | 512 bits | 512 bits | tt, both modes | function_full, schematic |
| Words 0, 1, 30, 31, both patterns | 64 bits | 64 bits | every corner, both modes | function_short, schematic |
| Reset during a read keeps words 0 and 1 (project row) | 16 bits | 16 bits | every corner, both modes | function_short, schematic |
| dout holds through writes and idle cycles (project row) | 40 bits | 40 bits | every corner, both modes | function_short, schematic |

At ss and fs, -40 C, 1.45 V, the decode margin is 30.4% and 29.9% of the
replica's own delay, against an aim of 25% (doc/design_notes.rst, note 4,
from single-corner runs of `signoff sim`).

### 2.1 Time of the sign-off run

report.json gives the seconds of each check: the spec check took 3107 s
(51.8 minutes) on 8 cores, and every other check 0 s. The whole of `.ci/run`
took about 53 minutes, against the plan's aim of 30. The core-minutes of each
bench below were read from the run folders of the same run (from the time a
deck was written to the time its log was closed).

| Benches | Runs | Plan, core-minutes | Run, core-minutes |
|---|---|---|---|
| read_snm, write_trip | 2000 | 24 | 11.0 |
| sense_offset | 1000 | 25 | 50.2 |
| read_access | 20 | 30 | 65.5 |
| model | 10 | 25 | not built |
| function_short | 10 | 40 | 59.6 |
| function_full | 2 | 40 | 61.7 |
| Others (snm_budget, supply_current, standby_leakage) | 7 | 25 with flow and slice checks | 7.3 |
| Planted faults | | 40 | not built |
| Total | | 250 | 255 |

The run is set by function_full in low-voltage mode, one ngspice run of 35
minutes that can't be split across cores. It started 17 minutes into the
spec check, after the Monte Carlo rows and read_access, and ended 22 minutes
after every other run. The time over the aim
is listed on signoff/pending.

## 3 Tools and set-up

The project needs the machine's `signoff` command, which is its sign-off.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on signoff/pending, which CI prints. The other
tools are ngspice 45, Yosys with read_slang, Magic (the slice layout is drawn
by a batch script with Magic's own sky130 device generators), Netgen and
KLayout (through signoff's DRC and LVS), KLayout's Python module in
$PYTHON_EXE for the layout picture, and Python 3 with a virtual environment
that the Makefile builds (numpy, pytest, matplotlib). The kit is sky130A
under $PDK_ROOT.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Builds the controller netlist and the Python environment, then runs the whole macro at typical, writing and reading all 32 words in both modes |
| `make check` | Builds everything, runs the tests (`build/venv/bin/python -m pytest -q tests`) and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | Draws the column slice into build/layout/column_slice.gds |
| `make plots-layout` | Writes doc/column_slice_layout.png from the drawn slice |
| `make crossings` | Runs each block's shortest bench once at the crossings of process, temperature and supply, outside CI (results in doc/design_notes.rst) |
| `make mismatch` | Runs function_short in low-voltage mode at 1.45 V and ss_cold on 10 fixed-seed mismatch samples, outside CI |

`make` chooses the job count from the cores and the memory available, since
each whole-macro ngspice run holds about 2.2 GB (`MACRO_RUN_MB`, 2400 by
default, with 2 GB kept free).

CI runs `.ci/run`, which installs the Debian packages that the build uses and
calls `make check`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One subcircuit a file. row_decoder, column and bilevel_store are typed out by scripts/write_netlists.py |
| bench/ | ngspice decks. bench/stimulus/ is typed out by scripts/write_stimulus.py from measure/sequence.py |
| rtl/ | The controller and its synthesis rules |
| layout/ | The Magic script that draws the column slice, and its make rules |
| snm/ | Read butterfly, largest nested square and the sensitivity budget |
| measure/ | Bench sequences and the waveform measurements of the macro benches |
| signoff/ | The configurations of the macro and of the drawn slice, the locked limits and the pending list |
| tests/ | pytest tests. tests/cases/ holds the project's own inputs |
| doc/ | Design review and design notes |
