# albsizer diffamp

SPEC ?= specs/fc_ota.toml
PYTHON ?= .venv/bin/python
HDL21_PYTHON ?= .venv-hdl21/bin/python
PYTHON_EXE ?= python3
LOCK ?= ../shared/lock

export ALBSIZER_HDL21_PYTHON := $(abspath $(HDL21_PYTHON))

# The package is taken from this tree, also in the copies that signoff plants faults in
ALBSIZER = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m albsizer.cli

.PHONY: all venv tables size netlist layout rules test signoff benchmark lock clean

all: spec-tables size netlist layout rules size-check

venv: .venv/.done .venv-hdl21/.done

.venv/.done: pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

.venv-hdl21/.done:
	python3.11 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet --upgrade pip
	.venv-hdl21/bin/pip install --quiet hdl21 sky130-hdl21
	touch $@

# Device tables: make builds the specification's corners, which is all that the sizer reads;
# tables builds every corner with the charts
TABLE_SOURCES := src/albsizer/tables.py src/albsizer/plots.py templates/device_sweep.sp.j2
ALL_TABLES := build/tables/.all-corners
SPEC_TABLES := build/tables/.spec-corners

.PHONY: spec-tables
tables: $(ALL_TABLES)
spec-tables: $(SPEC_TABLES)

$(ALL_TABLES): $(TABLE_SOURCES) | venv
	$(ALBSIZER) tables --plot
	touch $@ $(SPEC_TABLES)

$(SPEC_TABLES): $(TABLE_SOURCES) $(SPEC) signoff/fc_ota.limits.toml | venv
	$(ALBSIZER) tables --spec $(SPEC)
	touch $@

# Sizing from the tables. The tables are not a prerequisite, so that a copy of the project
# with its build folder never starts a table build here; without them the sizer stops and
# names the missing table.
SIZES := build/fc_ota/sizes.toml
SIZER_SOURCES := $(SPEC) signoff/fc_ota.limits.toml signoff/fc_ota.toml $(patsubst %,src/albsizer/%.py,__init__ sizer target lookup predict mismatch footprint search kit spec tables netlist signoff_files)

size: $(SIZES)

$(SIZES) build/fc_ota/design.json &: $(SIZER_SOURCES) | venv
	$(ALBSIZER) size $(SPEC)

NETLISTS := $(patsubst %,build/fc_ota/%.spice,fc_ota_pair fc_ota_sense fc_ota_dac fc_ota_core fc_ota) build/fc_ota/design.tcl
NETLIST_SOURCES := $(SIZES) $(wildcard src/albsizer/*.py hdl/*.py templates/*.j2)

netlist: $(NETLISTS)

$(NETLISTS) &: $(NETLIST_SOURCES) | venv
	$(ALBSIZER) netlist --sizes $(SIZES)

# The figure in doc/ is committed, so it is drawn again only on request
SCHEMATIC := doc/fc_ota_schematic.svg

.PHONY: schematic
schematic: $(SCHEMATIC)

$(SCHEMATIC): build/fc_ota/fc_ota_core.spice src/albsizer/schematic.py | venv
	$(ALBSIZER) schematic build/fc_ota/fc_ota_core.spice --out $@

# Cross-checks and design-review runs on the schematic
.PHONY: size-check gbw-check loop-check op-point cm-sweep
size-check: netlist
	$(ALBSIZER) size-check $(SPEC) --sizes $(SIZES)

gbw-check: netlist
	$(ALBSIZER) gbw-check $(SPEC) --sizes $(SIZES)

loop-check: netlist
	$(ALBSIZER) loop-check

op-point: netlist
	$(ALBSIZER) op

cm-sweep: netlist
	signoff sim signoff/fc_ota.toml cm_sweep --corner ss_hot --schematic

include layout/layout.mk
include layout/rules/rules.mk

# Tests run side by side on the cores this process may use, one ngspice thread each
TEST_WORKERS ?= $(shell nproc)

test: venv
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadgroup

signoff: all
	signoff run signoff/fc_ota.toml

benchmark: venv
	$(ALBSIZER) benchmark

# Locked files, taken by a developer from the shared lock; CI only compares them through signoff
LOCKED := signoff/fc_ota.limits.toml signoff/fc_ota_chopped.limits.toml

lock:
	for file in $(LOCKED); do cp $(LOCK)/$$file $$file && chmod u+w $$file || exit 1; done
	signoff lock

clean:
	rm -rf build
