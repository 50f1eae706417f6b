# wakeclk build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
BUILD := build

RTL := rtl/qualifier.sv rtl/qualifier_cosim.sv
LOGIC := $(BUILD)/qualifier.vvp

.PHONY: all deps logic tables sim check test signoff clean

all: logic

logic: $(LOGIC)

# Python packages that the benches, the model and the tests import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

$(BUILD)/qualifier.vvp: $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL)

tables:
	$(PYTHON) design/gmid.py

sim: deps logic
	$(SIGNOFF) sim signoff/wakeclk.toml macro --corner tt --samples 0

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps logic
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

check: deps logic test signoff

clean:
	rm -rf $(BUILD)
