# oltap: `make` builds everything, `make check` builds, tests and signs off

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
OLTAP := $(PYTHON) -m oltap
CONFIG := signoff/oltap.toml
VIEWS := cdl lef verilog lib

.PHONY: all setup tools draw extract characterise monotonic block views test signoff check clean

all: setup draw extract characterise monotonic block

# the project's own Python environment, so neither HOME nor the system's packages matter
setup: tools $(VENV)/.installed

tools:
	@missing=""; \
	for tool in ngspice iverilog vvp magic netgen klayout openroad sta yosys signoff; do \
		command -v $$tool >/dev/null || missing="$$missing $$tool"; \
	done; \
	if [ -n "$$missing" ]; then echo "make setup: missing on PATH:$$missing (EDA tools of the machine image)"; exit 1; fi
	@if [ -z "$$PDK_ROOT" ] || [ ! -d "$$PDK_ROOT/ihp-sg13g2" ]; then echo "make setup: PDK_ROOT must hold ihp-sg13g2"; exit 1; fi
	@$(PYTHON_BASE) -c 'import ensurepip, venv' 2>/dev/null || { \
		version=$$($(PYTHON_BASE) -c 'import sys; print(f"{sys.version_info[0]}.{sys.version_info[1]}")'); \
		apt-get update -qq && apt-get install -y -qq python3-venv python$$version-venv; }

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e .
	touch $@

draw: setup
	$(OLTAP) draw

extract: draw
	signoff extract $(CONFIG)

characterise: extract
	$(OLTAP) characterise

# the delay of each delay cell with select pins rises with its code in the Liberty just written
monotonic: characterise
	$(OLTAP) monotonic

# olt_osf5 placed and routed by OpenROAD-flow-scripts (in FLOW_HOME) under build/block
block: characterise
	$(OLTAP) block

# copies the freshly built views over the committed ones; run after a change, then commit them
views: characterise
	for view in $(VIEWS); do mkdir -p $$view && cp build/$$view/* $$view/; done

test: draw
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: block
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf build
