# chitank build. `make`: build every layout and netlist from source, then sign
# off the VCO. `make test`: the tests. Both set up their own Python
# environment from pyproject.toml in build/venv.
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := designs/primitives/cells.toml
PRIM := build/primitives

.PHONY: all venv primitives vco signoff signoff-primitives signoff-vco test clean

all: primitives vco signoff-vco

$(VENV)/done: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(VENV)/done

# every primitive test cell: Tcl, Magic .mag and GDS, SPICE schematic
primitives: $(VENV)/done
	$(PY) -m chitank.build $(CELLS) $(PRIM)

# the VCO tile is not drawn yet (signoff/vco.toml has layout = "")
vco:
	@echo "vco: not drawn yet; its rows stay on signoff/pending"

signoff-primitives: primitives
	signoff run signoff/primitives.toml

signoff-vco: vco
	signoff run signoff/vco.toml

signoff: signoff-primitives signoff-vco

test: $(VENV)/done
	$(PY) -m pytest -q

clean:
	rm -rf build
