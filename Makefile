# -----------------------------------------------------------------------------
# Makefile  Build, simulation and checks of bilevel-store
# -----------------------------------------------------------------------------

PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PY          := $(VENV)/bin/python
CONFIG      := signoff/bilevel_store.toml

.PHONY: venv
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

include rtl/control.mk
