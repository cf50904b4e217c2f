DESIGN ?= capfe90
DESIGNS = capfe90 capfe26
VENV = .venv
PYTHON = $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all draw designs schematics test signoff ktc clean

all: draw

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

# SIZING AND DRAWING
draw: $(PYTHON)
	$(PYTHON) -m waitcalsizer draw designs/$(DESIGN).toml

designs: $(PYTHON)
	for design in $(DESIGNS); do $(PYTHON) -m waitcalsizer draw designs/$$design.toml || exit 1; done

# committed copies of the generated schematics
schematics: designs
	for design in $(DESIGNS); do mkdir -p xschem/$$design && cp build/$$design/xschem/*.sch xschem/$$design/ || exit 1; done

# TESTS AND SIGN-OFF
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: designs
	for design in $(DESIGNS); do signoff run signoff/$$design.toml || exit 1; done

# STUDIES OUTSIDE CI
ktc: $(PYTHON)
	$(PYTHON) -m waitcalsizer.ktc --build build/ktc

clean:
	rm -rf build
