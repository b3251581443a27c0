# -----------------------------------------------------------------------------
# Makefile  Build, simulation and checks of bilevel-store
# -----------------------------------------------------------------------------

PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PY          := $(VENV)/bin/python
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN        := signoff/bilevel_store.toml
JOBS        ?= $(shell nproc)

.PHONY: all venv netlists stimulus test sim check signoff clean

all: venv control netlists stimulus

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Generated netlists and stimulus, committed beside their scripts
netlists: scripts/write_netlists.py
	$(PY) scripts/write_netlists.py circuit

stimulus: scripts/write_stimulus.py measure/sequence.py
	$(PY) scripts/write_stimulus.py bench/stimulus

# Tests of the project's own code
test: venv
	$(PY) -m pytest -q tests

# The macro at typical, writing and reading all words in both modes
sim: all
	signoff sim $(MAIN) function_full --corner tt -j $(JOBS) --out build/sim

# Tests, then sign-off of every configuration
check: all test signoff

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

include rtl/control.mk
