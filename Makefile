# ============================================================================
# Makefile  lectia build, main job and tests
# ============================================================================

PYTHON  ?= python3
CORNER  ?= typ_1p20V_27C
BURST    = build/signoff/lectia.sim.burst/spec/burst/$(CORNER)

.PHONY: all burst test deps seq sizing clean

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

# ---------------------------------------------------------------- main job

burst: deps seq
	signoff sim signoff/lectia.toml burst --corner $(CORNER)
	$(PYTHON) benches/plot_burst.py $(BURST) build/burst/burst.png

# ---------------------------------------------------------------- tests

test: deps seq sizing
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
