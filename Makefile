PYTHON := .venv/bin/python
CONFIG := signoff/dickson_pump.toml

.PHONY: all venv build png cells test rules signoff clean

all: signoff

# VIRTUAL ENVIRONMENT
venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# LAYOUTS AND SCHEMATICS
build: venv
	$(PYTHON) -m pumpgen.netlist.build --out build

png: venv
	$(PYTHON) -m pumpgen.netlist.build --out build --png doc

cells: build
	cp build/cells/*.spice cells/

# CHECKS
test: venv
	$(PYTHON) -m pytest -q tests

# LU.b as the layout rules state it and wide-metal spacing on every built layout; markers in build/rules
rules: venv
	$(PYTHON) rules/own_rules.py --all build/gds

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
