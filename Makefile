# wakeclk build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
BUILD := build

RTL := rtl/qualifier.sv rtl/qualifier_cosim.sv
LOGIC := $(BUILD)/qualifier.vvp

.PHONY: all deps logic tables sim check test signoff crossings clean

all: logic

logic: $(LOGIC)

# Python packages that the benches, the model and the tests import
deps:
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

$(BUILD)/qualifier.vvp: $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# The core's layout: the GDS is always rebuilt, because it takes a fraction of a second
.PHONY: layout layout-png
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: deps
	@mkdir -p $(BUILD)/gds
	$(PYTHON) layout/core.py $(BUILD)/gds/core.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/render.py $(BUILD)/gds/core.gds doc/core_layout.png

tables:
	$(PYTHON) design/gmid.py

sim: deps logic layout
	$(SIGNOFF) sim signoff/wakeclk.toml macro --corner tt --samples 0

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps logic layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

check: deps logic test signoff

# Crossings of the locked corners, outside CI: each block's shortest bench and
# the macro bench once at each crossing corner (make -j4 crossings)
CROSSING_CORNERS := ss_high_cold ff_low_hot ss_low_cold_fast_passives ff_high_cold_slow_passives
CROSSING_BENCHES := tank stability detector buffer oscillator macro
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(corner)/$(bench).log))

crossings: $(CROSSING_RUNS)
	$(PYTHON) design/crossings_report.py $(BUILD)/crossings doc/crossings.md

$(BUILD)/crossings/%.log: deps logic layout
	@mkdir -p $(dir $@)
	-$(SIGNOFF) sim design/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 --out $(BUILD)/crossings/$* > $@ 2>&1

clean:
	rm -rf $(BUILD)
