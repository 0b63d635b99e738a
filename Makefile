PYTHON ?= $(firstword $(shell command -v python3.11) $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11))
VENV = .venv
PILAR = $(VENV)/bin/pilar
SPEC = specs/sar_adc.toml
TABLE_SOURCES = $(SPEC) pilar/tables.py pilar/ngspice.py pilar/spec.py
SIZING_SOURCES = $(SPEC) $(wildcard pilar/sizing/*.py) pilar/lookup.py pilar/spec.py pilar/comparator.py \
	pilar/netlist/switches.py pilar/switch_check.py benches/top_switch_ron.sp
RECORD = build/sizing/sar_adc.json
NETLIST_SOURCES = $(RECORD) pilar/comparator.py pilar/cdac.py pilar/vcm_network.py $(wildcard pilar/netlist/*.py)
LAYOUT_SOURCES = $(RECORD) pilar/comparator.py pilar/cdac.py pilar/vcm_network.py $(wildcard pilar/layout/*.py)

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

NETLISTS = build/netlist/comparator.spice build/netlist/cdac.spice build/netlist/cdac_replica.spice
LAYOUTS = build/gds/comparator.gds build/gds/cdac.gds build/gds/cdac_replica.gds build/gds/cdac_placement.txt
BOTTOM_SWITCHES = bottom_switch_1 bottom_switch_2 bottom_switch_3 bottom_switch_4 bottom_switch_5
NETLISTS += $(BOTTOM_SWITCHES:%=build/netlist/%.spice)
LAYOUTS += $(BOTTOM_SWITCHES:%=build/gds/%.gds)
NETLISTS += build/netlist/top_switch.spice
LAYOUTS += build/gds/top_switch.gds
NETLISTS += build/netlist/vcm_network.spice
LAYOUTS += build/gds/vcm_network.gds
VIEWS = $(NETLISTS) $(LAYOUTS)

FLOW_HOME ?= /opt/orfs/flow
DIGITAL_SOURCES = digital/sar_logic.v $(wildcard digital/flow/*)
DIGITAL = build/sar_logic/results/ihp-sg13g2/sar_logic/base
DIGITAL_VIEWS = $(DIGITAL)/1_2_yosys.v $(DIGITAL)/6_final.odb $(DIGITAL)/6_final.gds $(DIGITAL)/6_final.v

all: build/tables/.done $(RECORD) $(VIEWS) $(DIGITAL_VIEWS)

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

# SIZING
build/sizing/mismatch.json: pilar/mismatch.py pilar/ngspice.py | $(VENV)/.done
	$(PILAR) mismatch --out $@ --runs build/runs/mismatch

$(RECORD): build/tables/.done build/sizing/mismatch.json $(SIZING_SOURCES) | $(VENV)/.done
	$(PILAR) size $(SPEC) --tables build/tables --mismatch build/sizing/mismatch.json --out $@ \
		--log build/sizing/lookups.json --runs build/runs/sizing

test-sizing: | $(VENV)/.done
	$(VENV)/bin/python -m pytest -q tests/test_sizing.py

# VIEWS
# One run writes every netlist (the switch cells' too), one every layout and the array's placement map.
views: $(VIEWS)

$(NETLISTS) &: $(NETLIST_SOURCES) | $(VENV)/.done
	$(PILAR) netlist --record $(RECORD) --out build/netlist

$(LAYOUTS) &: $(LAYOUT_SOURCES) | $(VENV)/.done
	$(PILAR) layout --record $(RECORD) --out build/gds

# DIGITAL BLOCK
# The flow starts afresh whenever a source changes, on two threads so that its result does not
# follow the machine.
digital: $(DIGITAL_VIEWS)

$(DIGITAL_VIEWS) &: $(DIGITAL_SOURCES)
	rm -rf build/sar_logic
	mkdir -p build/sar_logic
	$(MAKE) -C build/sar_logic -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/digital/flow/config.mk \
		WORK_HOME=$(CURDIR)/build/sar_logic FLOW_HOME=$(FLOW_HOME) NUM_CORES=2 > build/sar_logic/flow.log 2>&1 \
		|| { tail -n 30 build/sar_logic/flow.log; exit 1; }

# SAR LOGIC GAPS AT TRANSISTOR LEVEL
# Not part of check: the routed block drives the extracted switch cells at ff, -40 C and at
# ff_hot_high, one transient a core for about 25 minutes.
SWITCH_LOADS ?= build/signoff/sar_adc/netlists

logic-gaps: $(DIGITAL_VIEWS) | $(VENV)/.done
	$(VENV)/bin/python -m pilar.logic_gaps --verilog $(DIGITAL)/6_final.v --spef $(DIGITAL)/6_final.spef \
		--loads $(SWITCH_LOADS) --out build/logic_gaps --workers 2

# CHECKS
check: all
	$(VENV)/bin/python -m pytest -q
	$(VENV)/bin/python -m pilar.rules.guard_ring build/gds/comparator.gds --cell comparator
	$(PILAR) verify --log build/sizing/lookups.json --report reports/accuracy.md \
		--table build/reports/accuracy_points.md --runs build/runs/verify
	$(VENV)/bin/python -m pilar.switch_check --record $(RECORD) --netlists build/netlist --report reports/switch_ron.md
	$(VENV)/bin/python -m pilar.offset_check --record $(RECORD) --mismatch build/sizing/mismatch.json
	@status=0; signoff run signoff/sar_adc.toml || status=$$?; \
	signoff run signoff/sar_logic.toml || status=$$?; \
	$(VENV)/bin/python -m pilar.delay_cells $(DIGITAL)/6_final.v --rtl digital/sar_logic.v || status=$$?; \
	$(VENV)/bin/python -m pilar.cdac_caps --record $(RECORD) --netlists build/signoff/sar_adc/netlists \
		--report reports/cdac_caps.md || status=$$?; \
	$(VENV)/bin/python -m pilar.vcm_check --record $(RECORD) --netlists build/signoff/sar_adc/netlists \
		--report reports/vcm_network.md || status=$$?; \
	$(VENV)/bin/python -m pilar.dac_spread --runs build/signoff/sar_adc/spec/dac --record $(RECORD) \
		--report reports/dac_spread.md || status=$$?; \
	$(VENV)/bin/python -m pilar.core_report --runs build/signoff/sar_adc/spec/core --record $(RECORD) \
		--netlists build/signoff/sar_adc/netlists --report reports/core.md || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

.PHONY: all setup tables views digital logic-gaps check clean test-sizing
