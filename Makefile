# saruwb

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PATH := $(abspath $(BIN)):$(PATH)

BENCHES := sparam noise startup biaskick powerdown pullup main detector detload iip3
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: setup main test pytest signoff crossings gds lef layout-png views plots pass-window detector-reference receiver mirror-mismatch clean

# Run a bench at every corner at once, each in its own folder, then copy out
# one file of each run. Arguments: bench, file it writes, run folder, copy.
# The folder and the copy hold CORNER in place of the corner's name.
define sweep
status=0; pids=""; \
for corner in $(CORNERS); do \
	run=$(subst CORNER,$$corner,$(3)); \
	rm -rf $$run $$run.log $(subst CORNER,$$corner,$(4)); mkdir -p $$(dirname $$run); \
	echo "== $(1) at $$corner, log in $$run.log"; \
	signoff sim signoff/saruwb.toml $(1) --corner $$corner --samples 0 --out $$run >$$run.log 2>&1 & \
	pids="$$pids $$!"; \
done; \
set -- $$pids; \
for corner in $(CORNERS); do \
	run=$(subst CORNER,$$corner,$(3)); copy=$(subst CORNER,$$corner,$(4)); \
	if wait $$1 && cp $$run/spec/$(1)/$$corner/$(2) $$copy; then \
		echo "== $(1) at $$corner wrote $$copy"; \
	else \
		tail -n 20 $$run.log; echo "== $(1) at $$corner failed, see $$run.log"; status=1; \
	fi; \
	shift; \
done; \
exit $$status
endef

# set up the Python environment
$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

setup: $(BIN)/python

# run every bench of the whole circuit at the typical corner, side by side
main: setup gds
	@$(MAKE) --no-print-directory --keep-going --output-sync=target -j $(JOBS) $(addprefix main-,$(BENCHES) headroom)

# Run one bench of `make main` in its own folder. Print its figures, or the
# tail of its log when it fails.
main-%:
	@run=build/main/$*; \
	rm -rf $$run $$run.log; mkdir -p build/main; \
	echo "== $* at tt, log in $$run.log"; \
	if signoff sim $(if $(filter headroom,$*),signoff/core.toml,signoff/saruwb.toml) $* --corner tt \
		--samples 0 --out $$run >$$run.log 2>&1; then \
		cat $$run.log; \
	else \
		tail -n 20 $$run.log; echo "== $* at tt failed, see $$run.log"; exit 1; \
	fi

# measurement tests, then the whole sign-off
test: pytest signoff

pytest: setup lef
	$(BIN)/python -m pytest -q tests

# Run every configuration, so one failure does not hide the others
signoff: setup gds lef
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

# write the core's LEF abstract with Magic, its pins from the layout's labels
lef: gds
	@mkdir -p build/lef; rm -f build/lef/saruwb_core.lef
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl \
		build/gds/saruwb_core.gds build/lef/saruwb_core.lef </dev/null >build/lef/magic.log 2>&1 \
		&& test -s build/lef/saruwb_core.lef || { tail -n 20 build/lef/magic.log; exit 1; }
	@grep "^lef:" build/lef/magic.log

# render the drawn core for the docs
layout-png: gds
	$(BIN)/python layout/plot_layout.py build/gds/saruwb_core.gds doc/layout.png

# derive the production test window and write doc/pass_window.md
pass-window: setup gds
	$(BIN)/python -m saruwb.passwindow build/passwindow --run

# Hold the cheaper transient benches against their references and write
# doc/detector_reference.md
detector-reference: setup gds
	$(BIN)/python -m saruwb.reference build/reference --run

# Take the receiver figures that no sign-off row holds, two runs at a time,
# and write doc/receiver.md
receiver: setup gds
	$(BIN)/python -m saruwb.receiver build/receiver --run

# Touchstone files of the extracted core at every corner
views: setup gds
	@$(call sweep,sparam,sparam.s2p,build/views/run-CORNER,build/views/saruwb_CORNER.s2p)

# datasheet plots, the detector's from the last `make pass-window`
plots: setup views layout-png
	@$(call sweep,noise,noise.txt,build/plots/noise-CORNER,build/plots/noise_CORNER.txt)
	$(BIN)/python -m saruwb.plots sparameters build/views doc/sparameters.png
	$(BIN)/python -m saruwb.plots noise build/plots doc/noise_figure.png
	$(BIN)/python -m saruwb.plots detector build/passwindow doc/detector.png

# Run bench/mirror_mismatch.sp once a seed, three at a time, each in its own
# folder with the kit's tt_mm library, and print each figure's mean and sigma
SEEDS ?= 300
MIRROR_RUN ?= build/mirror_mismatch
mirror-mismatch:
	@run=$(MIRROR_RUN); rm -rf $$run; mkdir -p $$run; \
	echo "== bench/mirror_mismatch.sp, seeds 1 to $(SEEDS), in $$run"; \
	seq $(SEEDS) | xargs -P 3 -I SEED sh -c 'mkdir -p $$0/SEED && cd $$0/SEED && \
		printf "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n" >.spiceinit && \
		printf ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt_mm\n.option seed=SEED\n" >kit.spice && \
		ngspice -b $(CURDIR)/bench/mirror_mismatch.sp >run.log 2>&1 && grep -q "m1_ratio_single = " run.log || \
		{ echo "== seed SEED failed, see $$0/SEED/run.log"; exit 1; }; \
		[ $$((SEED % 50)) -ne 0 ] || echo "== seed SEED done"' $$run && \
	cat $$run/*/run.log | awk '$$2 == "=" { n[$$1]++; sum[$$1] += $$3; squares[$$1] += $$3 * $$3 } \
		END { for (name in n) { mean = sum[name] / n[name]; sigma = sqrt((squares[name] - n[name] * mean * mean) / (n[name] - 1)); \
		printf "%s: mean %.5g, sigma %.4g (%.3f%%), %d seeds\n", name, mean, sigma, 100 * sigma / mean, n[name] } }' | sort

clean:
	rm -rf build spec
