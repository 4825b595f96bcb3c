# Varline build and sign-off

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1
VENV := build/venv
# The Python with the klayout module, found before the venv goes on PATH, for the layout scripts
# and the tests that draw
PYTHON_EXE ?= $(shell command -v python3)
export PYTHON_EXE
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup test model signoff layout antenna density spacing results datasheet crossings touchstone curves compression two-tone pending sim clean

all: test signoff

# Python environment for the reduction package
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# unit tests of the reduction package
test: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python -m pytest -q tests

# Verilog-A cell model
OPENVAF ?= openvaf
MODEL_OSDI := build/model/varline_cell.osdi
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/varline_cell.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# whole sign-off on every configuration
signoff: setup layout model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; exit $$status

# drawn core, with its ground and rail network on resistance and with inductance, and the drawn
# macro with its LEF and the loops of its feeds and supply
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/varline_core.py build/layout/varline_core.gds --network build/layout/core_ground.spice \
	  --returns build/layout/core_returns.spice
	$(PYTHON_EXE) layout/varline_macro.py build/layout/varline_macro.gds --lef build/layout/varline_macro.lef \
	  --returns build/layout/macro_returns.spice

# the kit's antenna deck, and its density deck on the macro in a filled 800 um frame, which
# signoff leaves out
antenna: layout
	$(PYTHON_EXE) checks/layout_checks.py antenna build/layout/varline_macro.gds --work build/checks/antenna

density: layout
	$(PYTHON_EXE) checks/layout_checks.py density build/layout/varline_macro.gds --work build/checks/density

# the space beside wide lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on the macro, two wide lines side by
# side among them, which the kit's deck in signoff does not see
spacing: layout
	$(PYTHON_EXE) checks/layout_checks.py spacing build/layout/varline_macro.gds

# one bench at one corner while designing: make sim BENCH=sp_full CORNER=tt
BENCH ?= sp_full
CORNER ?= tt
sim: setup layout model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/varline.toml $(BENCH) --corner $(CORNER)

# README results tables from the last whole sign-off run
# make results SCHEMATIC=build/schematic/spec/values.csv adds schematic columns, from
# signoff sim signoff/varline.toml BENCH ... --schematic --out build/schematic
RUN_VALUES ?= build/signoff/varline/spec/values.csv
SCHEMATIC ?=
results:
	$(PYTHON) doc/results.py --config signoff/varline.toml --run $(RUN_VALUES) $(if $(SCHEMATIC),--schematic $(SCHEMATIC))

# datasheet tables from the last whole sign-off run and the drawn core
# The layout table reads the GDS with klayout, so this runs on the Python that draws the layout.
datasheet:
	$(PYTHON_EXE) doc/datasheet.py --config signoff/varline.toml --run $(RUN_VALUES) --layout

# crossings of the supply, temperature and process ranges that CI does not run
CORES ?= 4
crossings: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 doc/crossings.py --cores $(CORES)

# Touchstone files and datasheet curves, drawn core extracted
# $(call simulate,OUT,ARGUMENTS) empties OUT, runs signoff sim into it and keeps the command
# in OUT/command.txt, because the Touchstone comments and the plot captions quote it.
SPEC_CORNERS := tt,slow_cold,slow_hot,fast_hot
SUPPLY_POINTS := 2.3,2.4,2.5,2.6,2.7
TEMPERATURE_POINTS := -40,0,27,65,105
define simulate
	rm -rf $(1)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/varline.toml $(2) --samples 0 -j $(CORES) --out $(1)
	echo "signoff sim signoff/varline.toml $(2) --samples 0 --out $(1)" > $(1)/command.txt
endef

touchstone: setup layout
	rm -rf build/touchstone
	$(call simulate,build/touchstone/run,sp_full sp_low --corner $(SPEC_CORNERS))
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m rfreduce touchstone build/touchstone/run build/touchstone

curves: setup layout
	$(call simulate,build/curves/corners,sp_full sp_low noise --corner $(SPEC_CORNERS))
	$(call simulate,build/curves/supply,sp_full --corner tt --at vdd=$(SUPPLY_POINTS))
	$(call simulate,build/curves/temperature,sp_full --corner tt --at temp=$(TEMPERATURE_POINTS))
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 doc/curves.py --corners build/curves/corners --supply build/curves/supply --temperature build/curves/temperature

# model sweeps across the band, on the cell parameters that the model bench takes at each corner
MODEL_RUN := build/model/run
MODEL_SOURCES := model/varline_cell.va benches/model.py $(wildcard benches/model/*.sp) $(wildcard spice/*.spice) $(wildcard layout/*.py) signoff/varline.toml
LINEARITY = PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 model/linearity.py --run $(MODEL_RUN) --cores $(CORES)

$(MODEL_RUN)/command.txt: $(MODEL_SOURCES) | setup model
	$(MAKE) layout
	$(call simulate,$(MODEL_RUN),model --corner $(SPEC_CORNERS))

compression: $(MODEL_RUN)/command.txt
	$(LINEARITY) --work build/model/compression --command "make compression, on $$(cat $(MODEL_RUN)/command.txt)" compression

two-tone: $(MODEL_RUN)/command.txt
	$(LINEARITY) --work build/model/two_tone --command "make two-tone, on $$(cat $(MODEL_RUN)/command.txt)" two-tone

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
