# -----------------------------------------------------------------------------
# Makefile  Build, simulation and checks of bilevel-store
# -----------------------------------------------------------------------------

PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PY          := $(VENV)/bin/python
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN        := signoff/bilevel_store.toml
SLICE       := signoff/column_slice.toml

# Job count
# A whole-macro run holds up to 2.42 GB in ngspice (rusage, extracted slice,
# routed controller), so the job count follows the memory available as well
# as the cores, with 2.4 GB allowed a run and 2 GB kept free beside them. A
# run that the kernel ends for lack of memory voids the sign-off.
MACRO_RUN_MB   ?= 2400
MEMORY_KEEP_MB ?= 2048
JOBS           ?= $(shell awk -v run=$(MACRO_RUN_MB) -v keep=$(MEMORY_KEEP_MB) \
                    -v cores=$$(nproc) '/^MemAvailable:/ { \
                    jobs = int(($$2 / 1024 - keep) / run); \
                    if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; \
                    print jobs }' /proc/meminfo)

.PHONY: all venv netlists stimulus test sim sim-full check signoff crossings mismatch plots clean

all: venv control netlists stimulus layout

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@echo "== Python environment in $(VENV) (numpy, pytest, matplotlib)"
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Generated netlists and stimulus, committed beside their scripts
netlists: scripts/write_netlists.py | venv
	$(PY) scripts/write_netlists.py circuit

stimulus: scripts/write_stimulus.py measure/sequence.py | venv
	$(PY) scripts/write_stimulus.py bench/stimulus

# Tests of the project's own code
test: venv
	$(PY) -m pytest -q tests

# The macro at typical in both modes, side by side
# sim writes and reads words 0, 1, 30 and 31 with a reset and an idle cycle
# (function_short), a few minutes. sim-full writes and reads all 32 words
# (function_full), about a quarter of an hour.
sim: all
	@echo "== function_short at tt: fast mode at 1.8 V and low-voltage mode at 1.45 V," \
	  "two whole-macro runs side by side, a few minutes (runs in build/sim)"
	signoff sim $(MAIN) function_short --corner tt -j $(JOBS) --out build/sim

sim-full: all
	@echo "== function_full at tt: fast mode at 1.8 V and low-voltage mode at 1.5 V," \
	  "two whole-macro runs side by side, about a quarter of an hour (runs in build/sim-full)"
	signoff sim $(MAIN) function_full --corner tt -j $(JOBS) --out build/sim-full

# Tests, then sign-off of every configuration
# The drawn slice's configuration runs beside the macro's on two jobs of its
# own. It holds no whole-macro run, so it adds little memory, and it is done
# long before the macro's spec check ends.
check: all test signoff

signoff: all
	@status=0; mkdir -p build; others=""; \
	for config in $(filter-out $(MAIN),$(CONFIGS)); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config -j 2 > $$log 2>&1 & others="$$others $$!:$$log"; \
	done; \
	signoff run $(MAIN) -j $(JOBS) || status=1; \
	for entry in $$others; do \
	  wait $${entry%%:*} || status=1; echo "== $${entry#*:}"; cat $${entry#*:}; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Crossings, outside CI
# Each entry is name:corner:settings. Monte Carlo rows of the cell and slice
# benches take 20 samples, and the macro benches run nominal only.
# The cell and sense amplifier benches have no mode, so they take the
# settings without it. No kit resistor or capacitor model is simulated, so
# the res and cap settings of a corner change nothing here.
CROSSING_CELL    ?= write_trip read_snm sense_offset
CROSSING_SLICE   ?= slice_read
CROSSING_MACRO   ?= read_access function_short
CROSSING_OUT     ?= build/crossings
CROSSINGS        := ss_85C:ss_cold:temp=85 \
                    ff_m40C:ff_hot:temp=-40:vdd=1.89:mode=0 \
                    sf_m40C:sf_hot:temp=-40 \
                    fs_85C:fs_cold:temp=85 \
                    ff_85C_low_1v55:ff_hot:temp=85:vdd=1.55:mode=1

crossings: all
	@status=0; for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr ':' ' '); name=$$1; corner=$$2; shift 2; \
	  all=""; cell=""; for setting in "$$@"; do all="$$all --at $$setting"; \
	    case $$setting in mode=*) ;; *) cell="$$cell --at $$setting";; esac; done; \
	  for part in cell slice macro; do \
	    config=$(MAIN); benches="$(CROSSING_MACRO)"; settings="$$all --samples 0"; \
	    if [ $$part = cell ]; then benches="$(CROSSING_CELL)"; settings="$$cell --samples 20"; fi; \
	    if [ $$part = slice ]; then config=$(SLICE); benches="$(CROSSING_SLICE)"; \
	      settings="$$cell --samples 20"; fi; \
	    [ -n "$$benches" ] || continue; \
	    echo "== crossing $$name, $$part benches"; mkdir -p $(CROSSING_OUT)/$$name; \
	    signoff sim $$config $$benches --corner $$corner $$settings -j $(JOBS) \
	      --out $(CROSSING_OUT)/$$name/$$part > $(CROSSING_OUT)/$$name/$$part.log 2>&1 \
	      || status=1; \
	    grep -E '^(row|SIGNOFF)' $(CROSSING_OUT)/$$name/$$part.log; \
	  done; \
	done; exit $$status

# Whole-macro mismatch, outside CI
mismatch: all
	signoff sim bench/mismatch.toml function_short --corner sf_hot --at vdd=1.45 \
	  --at mode=1 --at temp=-40 -j $(JOBS) --out build/mismatch

# Datasheet plots, outside CI
# Each plot names the run it was drawn from by commit and date. PLOTS_REPORT
# is the folder of a whole sign-off run of the macro, for access against
# corner and temperature, and PLOTS_REPORT_COMMIT and PLOTS_REPORT_DATE name
# that run.
PLOTS_OUT           ?= build/plots
PLOTS_REPORT        ?= build/signoff/bilevel_store
PLOTS_COMMIT        := $(shell git rev-parse --short HEAD)
PLOTS_DATE          := $(shell date +%Y-%m-%d)
PLOTS_REPORT_COMMIT ?= $(PLOTS_COMMIT)
PLOTS_REPORT_DATE   ?= $(PLOTS_DATE)
SNM_CORNER          ?= sf_hot

# signoff sim exits 1 when a row is missed at the run's own settings, as the
# fast-mode access row is in the low-voltage read, and 2 when it can't run.
# Each folder is emptied first and any other status stops the target, and
# scripts/plots.py then checks every run for its waveform and its figures.
plot_sim = rm -rf $(PLOTS_OUT)/$(1); signoff sim $(MAIN) $(2) --out $(PLOTS_OUT)/$(1) \
	  > $(PLOTS_OUT)/$(1).log 2>&1; status=$$?; tail -2 $(PLOTS_OUT)/$(1).log; \
	  [ $$status -le 1 ] || { echo "plots: signoff sim of $(1) ended with $$status"; exit 1; }

plots: all plots-layout
	@mkdir -p $(PLOTS_OUT)
	@$(call plot_sim,snm,read_snm --corner $(SNM_CORNER) --at vdd=1.45 --samples 0)
	@$(call plot_sim,snm_samples,read_snm --corner $(SNM_CORNER) --at vdd=1.45 --samples 200 -j $(JOBS))
	@$(call plot_sim,read_fast,read_access --corner tt --at vdd=1.71 --at mode=0 --at temp=27 --samples 0)
	@$(call plot_sim,read_low,read_access --corner tt --at vdd=1.45 --at mode=1 --at temp=27 --samples 0)
	$(PY) scripts/plots.py --snm $(PLOTS_OUT)/snm --snm-samples $(PLOTS_OUT)/snm_samples \
	  --read-fast $(PLOTS_OUT)/read_fast --read-low $(PLOTS_OUT)/read_low \
	  --report $(PLOTS_REPORT) --commit $(PLOTS_COMMIT) --date $(PLOTS_DATE) \
	  --report-commit $(PLOTS_REPORT_COMMIT) --report-date $(PLOTS_REPORT_DATE) --out doc/plots

clean:
	rm -rf build

include rtl/control.mk
include layout/layout.mk
