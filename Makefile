PYTHON ?= $(firstword $(shell command -v python3.11) $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11))
VENV = .venv
PILAR = $(VENV)/bin/pilar
SPEC = specs/sar_adc.toml
CELL_SOURCES = $(SPEC) $(wildcard pilar/*.py pilar/*/*.py)
TABLE_SOURCES = $(SPEC) pilar/tables.py pilar/ngspice.py pilar/spec.py

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

VIEWS = build/netlist/comparator.spice build/gds/comparator.gds

all: build/tables/.done build/sizing/lookups.json $(VIEWS)

# SET-UP
setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e ".[test]"
	touch $@

# GM/ID TABLES
tables: build/tables/.done

build/tables/.done: $(TABLE_SOURCES) | $(VENV)/.done
	$(PILAR) tables $(SPEC) --out build/tables --runs build/runs/tables
	touch $@

build/sizing/lookups.json: build/tables/.done $(SPEC) pilar/points.py pilar/lookup.py | $(VENV)/.done
	$(PILAR) points $(SPEC) --tables build/tables --out $@

# VIEWS
views: $(VIEWS)

build/netlist/comparator.spice: $(CELL_SOURCES) | $(VENV)/.done
	$(PILAR) netlist $(SPEC) --out build/netlist

build/gds/comparator.gds: $(CELL_SOURCES) | $(VENV)/.done
	$(PILAR) layout $(SPEC) --out build/gds

# CHECKS
check: all
	$(VENV)/bin/python -m pytest -q
	$(VENV)/bin/python -m pilar.rules.guard_ring build/gds/comparator.gds --cell comparator
	$(PILAR) verify --log build/sizing/lookups.json --report reports/accuracy.md --runs build/runs/verify
	@status=0; signoff run signoff/sar_adc.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

.PHONY: all setup tables views check clean
