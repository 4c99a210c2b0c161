# ============================================================================
# Makefile  lectia build, main job and tests
# ============================================================================

PYTHON  ?= python3
CORNER  ?= typ_1p20V_27C
BURST    = build/signoff/lectia.sim.burst/spec/burst/$(CORNER)

.PHONY: all burst test deps seq sizing layout layout-rules layout-plot tracking clean

all: test

# ---------------------------------------------------------------- setup

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build && touch $@

seq: build/seq/lectia_seq.vvp build/seq/lectia_seq_gates.sp

build/seq/lectia_seq.vvp build/seq/lectia_seq_gates.sp: rtl/lectia_seq.sv sim/synth_seq.tcl sim/type_netlist.py sim/build_seq.sh
	bash sim/build_seq.sh

sizing: deps
	$(PYTHON) sizing/gmid.py build

# ---------------------------------------------------------------- layout

layout: build/layout/lectia_ota.gds

build/layout/lectia_ota.gds: layout/lectia_ota.py cells/lectia_ota.sp | deps
	$(PYTHON) layout/lectia_ota.py $@

layout-rules: layout
	$(PYTHON) layout/rules.py build/layout/lectia_ota.gds lectia_ota

layout-plot: layout
	$(PYTHON) layout/plot_layout.py doc/img/lectia_ota_layout.png

# ---------------------------------------------------------------- main job

burst: deps seq layout
	signoff extract signoff/lectia.toml lectia_ota
	signoff sim signoff/lectia.toml burst --corner $(CORNER)
	$(PYTHON) benches/plot_burst.py $(BURST) build/burst/burst.png

# R(M6d) n gm6 and phase margin over temperature at tt, ss and ff, extracted core
tracking: deps seq layout
	signoff extract signoff/lectia.toml lectia_ota
	$(PYTHON) benches/plot_tracking.py signoff/lectia.toml doc/img/rz_tracking.png

# ---------------------------------------------------------------- tests

test: deps seq sizing layout-rules
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ---------------------------------------------------------------- crossings
# Outside CI. The corners come from the configuration and are passed to the sub-make, so
# other targets never read it. Mismatch rows are left out (--samples 0) to run each bench
# once a corner. The drawn cells are extracted first, so that every run takes the same
# netlists. Each log holds its command and exit status.

CROSSINGS        = signoff/crossings/lectia_crossings.toml
CROSSING_BENCHES = dc ac loop wake pd
CROSSING_CORNERS =
CROSSING_LOGS    = $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=build/crossings/$(bench)/%.log))

.PHONY: crossings crossing-runs

crossings: deps seq layout
	rm -rf build/crossings
	signoff extract $(CROSSINGS) -j 2
	$(MAKE) -j2 --no-print-directory crossing-runs \
	    CROSSING_CORNERS="$$($(PYTHON) signoff/crossings/crossings.py corners $(CROSSINGS))"
	$(PYTHON) signoff/crossings/crossings.py table $(CROSSINGS) build/crossings doc/crossings.rst \
	    $(CROSSING_BENCHES) --own signoff/lectia.toml

crossing-runs: $(CROSSING_LOGS)

build/crossings/%.log:
	@mkdir -p $(@D)
	@command="signoff sim $(CROSSINGS) $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) --samples 0 --out build/crossings/$* -j 1"; \
	echo "command: $$command" > $@.part; \
	$$command >> $@.part 2>&1; \
	status=$$?; \
	echo "exit: $$status" >> $@.part; \
	mv $@.part $@; \
	echo "crossings: $* exit $$status"
