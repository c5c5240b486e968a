# saruwb

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PATH := $(abspath $(BIN)):$(PATH)

BENCHES := sparam noise startup main detector detload iip3

.PHONY: setup main test pytest signoff clean

# set up the Python environment
$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

setup: $(BIN)/python

# run every bench of the whole circuit at the typical corner
main: setup
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/saruwb.toml $$bench --corner tt --samples 0 --out build/main/$$bench || exit 1; \
	done

# measurement tests, then the whole sign-off
test: pytest signoff

pytest: setup
	$(BIN)/python -m pytest -q tests

signoff: setup
	signoff run signoff/saruwb.toml

clean:
	rm -rf build spec
