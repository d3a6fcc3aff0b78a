# chitank build. `make`: build every layout and netlist from source, then sign
# off the VCO at the specification's corners and at the crossings of its ranges.
# `make test`: the tests. Both set up their own Python
# environment from pyproject.toml in build/venv.
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := designs/primitives/cells.toml
PRIM := build/primitives
VCO := build/vco
VCO_SCH := designs/vco/vco_bias.sch designs/vco/vco_tail.sch
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all venv primitives vco signoff signoff-primitives signoff-vco signoff-vco-crossings test clean

all: primitives vco signoff-vco signoff-vco-crossings

$(VENV)/done: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(VENV)/done

# every primitive test cell: Tcl, Magic .mag and GDS, SPICE schematic
primitives: $(VENV)/done
	$(PY) -m chitank.build $(CELLS) $(PRIM)

# the VCO's cells: layouts from the generators, netlists from the xschem
# schematics in batch mode (LVS view); the tile itself is not drawn yet
vco: $(VENV)/done
	$(PY) -m chitank.build designs/vco/cells.toml $(VCO)
	mkdir -p $(VCO)/spice
	for sch in $(VCO_SCH); do \
	  xschem -q -x -n -s -r --rcfile designs/vco/xschemrc \
	    --tcl "set top_subckt 1; set lvs_netlist 1; set netlist_dir $(VCO)/spice" $$sch || exit 1; \
	  cell=$$(basename $$sch .sch); \
	  grep -q "^\.subckt $$cell " $(VCO)/spice/$$cell.spice || { echo "xschem wrote no $$cell"; exit 1; }; \
	done

signoff-primitives: primitives
	signoff run signoff/primitives.toml

signoff-vco: vco
	signoff run signoff/vco.toml

signoff-vco-crossings: vco
	signoff run signoff/vco_crossings.toml

signoff: signoff-primitives signoff-vco signoff-vco-crossings

test: $(VENV)/done
	$(PY) -m pytest -q

clean:
	rm -rf build
