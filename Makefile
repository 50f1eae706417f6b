# wakeclk build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
BUILD := build

RTL := rtl/qualifier.sv rtl/qualifier_cosim.sv
LOGIC := $(BUILD)/qualifier.vvp

.PHONY: all deps logic tables sim check test signoff crossings iref-range spread plots bank-loss isf clean

all: logic

logic: $(LOGIC)

# Python packages that the benches, the model and the tests import
deps:
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

$(BUILD)/qualifier.vvp: $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# The core's and the detector's layouts and their extractions for the macro's
# benches: all are always rebuilt, because each takes a second. A layout fault
# builds the GDS alone, so that signoff's LVS judges it.
.PHONY: layout extract layout-png detector-png
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: deps
	@mkdir -p $(BUILD)/gds
	$(PYTHON) layout/core.py $(BUILD)/gds/core.gds
	$(PYTHON) layout/detector.py $(BUILD)/gds/detector.gds

extract: layout
	@mkdir -p $(BUILD)/extracted
	$(PYTHON) layout/extract.py $(BUILD)/gds/core.gds core circuits/core.spice $(BUILD)/extracted/core.spice
	$(PYTHON) layout/extract.py $(BUILD)/gds/detector.gds detector circuits/detector.spice $(BUILD)/extracted/detector.spice

layout-png: layout
	$(KLAYOUT_PYTHON) layout/render.py $(BUILD)/gds/core.gds doc/core_layout.png

detector-png: layout
	$(KLAYOUT_PYTHON) layout/render.py $(BUILD)/gds/detector.gds doc/detector_layout.png 500

tables:
	$(PYTHON) design/gmid.py

sim: deps logic extract model
	$(SIGNOFF) sim signoff/wakeclk.toml macro --corner tt --samples 0

test: deps
	$(PYTHON) -m pytest -q tests

# Every configuration at once, since the drawn blocks' own sign-offs take a
# minute or two beside the macro's half hour; each log is printed when all end
signoff: deps logic extract model
	@mkdir -p $(BUILD)/signoff-logs; rm -f $(BUILD)/signoff-logs/*; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > $(BUILD)/signoff-logs/$$name.log 2>&1; \
	    echo $$? > $(BUILD)/signoff-logs/$$name.status ) & \
	done; \
	wait; \
	failed=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat $(BUILD)/signoff-logs/$$name.log; \
	  status=$$(cat $(BUILD)/signoff-logs/$$name.status 2>/dev/null || echo missing); \
	  if [ "$$status" != 0 ]; then echo "== $$config exited with $$status"; failed=1; fi; \
	done; \
	exit $$failed

check: deps logic test signoff

# Phase noise from impulse sensitivity functions at tt, outside CI: the noise
# bench, then the ISF bench, then doc/phase-noise-isf.md
ISF_OUT := $(BUILD)/isf

isf: deps logic extract
	$(SIGNOFF) sim design/isf.toml noise isf --corner tt --samples 0 -j 1 --out $(ISF_OUT)
	$(PYTHON) design/isf.py report $(ISF_OUT)/spec/isf/tt $(ISF_OUT)/spec/noise/tt doc/phase-noise-isf.md

# Crossings of the locked corners, outside CI: each block's shortest bench and
# the macro bench once at each crossing corner (make -j4 crossings)
CROSSING_CORNERS := ss_high_cold ff_low_hot ss_low_cold_fast_passives ff_high_cold_slow_passives
CROSSING_BENCHES := tank stability detector buffer oscillator macro
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(corner)/$(bench).log))

crossings: $(CROSSING_RUNS)
	$(PYTHON) design/sim_report.py crossings $(BUILD)/crossings doc/crossings.md

$(BUILD)/crossings/%.log: deps logic extract
	@mkdir -p $(dir $@)
	-$(SIGNOFF) sim design/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 --out $(BUILD)/crossings/$* > $@ 2>&1

# The binding rows' benches at every locked corner with IREF at 40 and 60 uA,
# outside CI (make -j6 iref-range)
IREF_VALUES := 40 60
IREF_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
IREF_BENCHES := oscillator stability macro powerdown
IREF_RUNS := $(foreach iref,$(IREF_VALUES),$(foreach corner,$(IREF_CORNERS),$(foreach bench,$(IREF_BENCHES),$(BUILD)/iref/$(iref)/$(corner)/$(bench).log)))

iref-range: $(IREF_RUNS)
	$(PYTHON) design/sim_report.py iref $(BUILD)/iref doc/iref-range.md

$(IREF_RUNS): $(BUILD)/iref/%.log: deps logic extract
	@mkdir -p $(dir $@)
	-$(SIGNOFF) sim design/iref_range.toml $(notdir $*) --at iref=$(firstword $(subst /, ,$*))u --corner $(word 2,$(subst /, ,$*)) --samples 0 --out $(BUILD)/iref/$* > $@ 2>&1

# The regulated amplitude over the five corners, IREF 40, 50 and 60 uA and
# codes 0, 32 and 63, outside CI (make -j6 spread)
SPREAD_IREF := 40 50 60
SPREAD_CODES := 0 32 63
SPREAD_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
SPREAD_RUNS := $(foreach iref,$(SPREAD_IREF),$(foreach code,$(SPREAD_CODES),$(foreach corner,$(SPREAD_CORNERS),$(BUILD)/spread/$(iref)/$(code)/$(corner).log)))

.PHONY: spread
spread: $(SPREAD_RUNS)
	$(PYTHON) design/sim_report.py spread $(BUILD)/spread doc/amplitude-spread.md

$(SPREAD_RUNS): $(BUILD)/spread/%.log: deps logic extract
	@mkdir -p $(dir $@)
	-$(SIGNOFF) sim signoff/wakeclk.toml oscillator --at iref=$(word 1,$(subst /, ,$*))u --at trim_code=$(word 2,$(subst /, ,$*)) --corner $(word 3,$(subst /, ,$*)) --samples 0 --out $(BUILD)/spread/$* > $@ 2>&1

# The datasheet's plots from the model and noise benches at tt, outside CI
plots: deps logic extract model
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim signoff/wakeclk.toml model --corner tt --samples 0 --out $(BUILD)/plots/model
	$(SIGNOFF) sim signoff/wakeclk.toml noise --corner tt --samples 0 --out $(BUILD)/plots/noise
	$(PYTHON) design/plots.py startup $(BUILD)/plots/model/spec/model/tt doc/startup_envelope.png
	$(PYTHON) design/plots.py noise $(BUILD)/plots/noise/spec/noise/tt doc/phase_noise.png

# The datasheet's trim plot from the trim_curve runs of a sign-off run at the
# five corners (make trim-plot TRIM_RUN=FOLDER/spec/trim_curve)
TRIM_RUN ?= $(BUILD)/signoff/wakeclk/spec/trim_curve
.PHONY: trim-plot
trim-plot: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) design/plots.py trim $(TRIM_RUN) doc/trim_curve.png

# The start-up model, compiled for ngspice's OSDI, and its sweep over supply
# and temperature outside CI (make sweep-startup)
OPENVAF ?= openvaf
MODEL_OSDI := $(BUILD)/startup.osdi

.PHONY: model sweep-startup

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/startup.va
	@mkdir -p $(BUILD)
	$(OPENVAF) $< -o $@

# The trim bank's loss by part at resonance, slow_hot and code 32
bank-loss: deps
	$(SIGNOFF) sim signoff/wakeclk.toml bank_loss --corner slow_hot --samples 0 --out $(BUILD)/bank_loss

sweep-startup: deps extract model
	$(PYTHON) model/sweep_startup.py $(BUILD)/sweep_startup

clean:
	rm -rf $(BUILD)

# Qualifier bench and reset test in Icarus, as signoff's logic bench runs them
.PHONY: logic-bench
logic-bench:
	@mkdir -p $(BUILD)/logic
	$(IVERILOG) -g2012 -o $(BUILD)/logic/qualifier_tb.vvp tb/qualifier_tb.sv $(RTL)
	vvp -n $(BUILD)/logic/qualifier_tb.vvp | tee $(BUILD)/logic/qualifier_tb.log
	$(IVERILOG) -g2012 -o $(BUILD)/logic/qualifier_reset.vvp tb/qualifier_reset.sv $(RTL)
	vvp -n $(BUILD)/logic/qualifier_reset.vvp | tee $(BUILD)/logic/qualifier_reset.log
	@grep -qx 'failures = 0' $(BUILD)/logic/qualifier_tb.log
	@grep -qx 'reset_unknowns = 0' $(BUILD)/logic/qualifier_reset.log

# The qualifier through the kit's stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	flow/run.sh
