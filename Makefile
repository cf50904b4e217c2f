DESIGN ?= capfe90
DESIGNS = capfe90 capfe26
VENV = .venv
PYTHON = $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all draw designs results schematics test signoff gmid switch ktc mismatch injection switch-benches dac-steps dac-timing measure-study extracted-fixture clean

all: draw

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

# DEVICE DATA FROM THE KIT'S MODELS
GMID = build/gmid/sg13_hv_nmos.csv
SWITCH = build/switch/facts.json

$(GMID): $(PYTHON) waitcalsizer/devices.py
	$(PYTHON) -m waitcalsizer.devices gmid --out build/gmid

$(SWITCH): $(PYTHON) waitcalsizer/switch.py
	$(PYTHON) -m waitcalsizer.switch facts --out $(SWITCH)

gmid: $(GMID)
switch: $(SWITCH)

# SIZING AND DRAWING
# draw also compiles the sequencer with the design's reset code and calibration window
draw: $(GMID) $(SWITCH)
	$(PYTHON) -m waitcalsizer draw designs/$(DESIGN).toml

designs: $(GMID) $(SWITCH)
	for design in $(DESIGNS); do $(PYTHON) -m waitcalsizer draw designs/$$design.toml || exit 1; done

# RESULT TABLES
# Exit 1 means that listed comparisons fail, and the table records them. A crash also exits with 1,
# so the old table is removed first and must exist again afterwards.
results: designs
	for design in $(DESIGNS); do \
		table=build/$$design/results/capfe_switch.md; rm -f $$table; \
		$(PYTHON) -m waitcalsizer.switch_benches all --sizing build/$$design/sizing.json --out build/switch_benches/$$design; \
		status=$$?; if [ $$status -gt 1 ] || [ ! -f $$table ]; then echo "make results: $$design exits with $$status or writes no $$table"; exit 1; fi; \
	done

# TESTS AND SIGN-OFF
# the tests read the sizing, the device data and the netlists of both designs
test: designs results
	$(PYTHON) -m pytest -q tests

signoff: designs results
	for design in $(DESIGNS); do signoff run signoff/$$design.toml || exit 1; done

# committed copies of the generated schematics, the result tables and the sizing report of capfe90
schematics: designs results
	for design in $(DESIGNS); do mkdir -p xschem/$$design && cp build/$$design/xschem/*.sch build/$$design/xschem/*.sym xschem/$$design/ || exit 1; done
	for design in $(DESIGNS); do mkdir -p doc/results/$$design && cp build/$$design/results/*.md doc/results/$$design/ || exit 1; done
	cp build/capfe90/sizing.txt doc/sizing_capfe90.txt

# STUDIES OUTSIDE CI
ktc: $(PYTHON)
	$(PYTHON) -m waitcalsizer.ktc --build build/ktc

mismatch: $(PYTHON)
	$(PYTHON) -m waitcalsizer.devices mismatch --out build/gmid/mismatch

injection: $(PYTHON)
	$(PYTHON) -m waitcalsizer.switch injection --out build/switch

switch-benches: draw
	$(PYTHON) -m waitcalsizer.switch_benches all --sizing build/$(DESIGN)/sizing.json --out build/switch_benches/$(DESIGN)

# the DAC bench at a ten times smaller step, and 23 clocks of SAR codes on the extracted capfe_dac
# (signoff extract signoff/$(DESIGN).toml capfe_dac writes it)
DAC_NETLIST ?= build/extracted/capfe_dac.spice

dac-steps: draw
	$(PYTHON) -m waitcalsizer.dac_bench steps --sizing build/$(DESIGN)/sizing.json --netlist $(DAC_NETLIST)

dac-timing: draw
	$(PYTHON) -m waitcalsizer.dac_bench timing --sizing build/$(DESIGN)/sizing.json --netlist $(DAC_NETLIST)

# the measure bench on the extracted capfe (signoff extract signoff/$(DESIGN).toml capfe writes it): its codes at a
# ten times smaller step, the short form's clock against the design's, and the drift of X with nothing switching
CAPFE_NETLIST ?= build/extracted/capfe.spice
CORNER ?= tt

measure-study: draw
	$(PYTHON) -m waitcalsizer.measure_bench study --sizing build/$(DESIGN)/sizing.json --netlist $(CAPFE_NETLIST) --corner $(CORNER) --out build/measure_study/$(DESIGN)_$(CORNER)

# committed summary of signoff's extraction of D, which tests/test_parasitics.py sets the sizing's estimate against
extracted-fixture: draw
	signoff extract signoff/capfe90.toml capfe_dac
	$(PYTHON) -m waitcalsizer.parasitics extracted build/extracted/capfe_dac.spice --net D --layout build/capfe90/capfe_dac.gds --out tests/fixtures/extracted/capfe_dac_d.json

clean:
	rm -rf build
