DESIGN ?= capfe90
DESIGNS = capfe90 capfe26
VENV = .venv
PYTHON = $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all draw designs results schematics test signoff gmid switch ktc mismatch injection switch-benches clean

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
	for design in $(DESIGNS); do mkdir -p xschem/$$design && cp build/$$design/xschem/*.sch xschem/$$design/ || exit 1; done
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

clean:
	rm -rf build
