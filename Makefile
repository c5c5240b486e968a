# saruwb

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PATH := $(abspath $(BIN)):$(PATH)

BENCHES := sparam noise startup biaskick main detector detload iip3

.PHONY: setup main test pytest signoff crossings gds layout-png clean

# set up the Python environment
$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

setup: $(BIN)/python

# run every bench of the whole circuit at the typical corner
main: setup gds
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/saruwb.toml $$bench --corner tt --samples 0 --out build/main/$$bench || exit 1; \
	done
	@echo "== headroom at tt"
	@signoff sim signoff/core.toml headroom --corner tt --out build/main/headroom

# measurement tests, then the whole sign-off
test: pytest signoff

pytest: setup
	$(BIN)/python -m pytest -q tests

# Run every configuration, so one failure does not hide the others
signoff: setup gds
	@status=0; \
	for configuration in signoff/saruwb.toml signoff/core.toml signoff/crossings.toml; do \
		echo "== signoff run $$configuration"; \
		signoff run $$configuration || status=1; \
	done; \
	exit $$status

# judge the crossings and write their page
crossings: setup gds
	@status=0; signoff run signoff/crossings.toml || status=1; \
	$(BIN)/python -m saruwb.crossings build/signoff/crossings || status=1; \
	exit $$status

# draw the core layout
gds: setup
	$(BIN)/python layout/saruwb_core.py build/gds/saruwb_core.gds

# render the drawn core for the docs
layout-png: gds
	$(BIN)/python layout/plot_layout.py build/gds/saruwb_core.gds doc/layout.png

clean:
	rm -rf build spec
