# chitank

chitank is a Python library of SKY130 layout primitives for RF tiles: met5
square and octagonal spirals, a slotted patterned ground shield, cap_mim_m3_1
switched banks, cross-coupled pairs with dummies, mirrors and guard rings. Each
primitive is a generator that takes its parameters in um, refuses illegal ones
with the rule they break, and writes Magic Tcl; Magic draws the cell. An
inductor model written as code follows the spiral as drawn. The library is
proved by one 2.4 GHz LC VCO, drawn in xschem, laid out whole and benched in
ngspice.

What is built now: the Tcl emitter (`chitank/magic.py`), the kit's rules and
stack (`chitank/tech.py`, `chitank/stack.py`), the primitives in
`chitank/primitives/` (square and octagonal met5 spirals, the slotted met1
shield, MOS devices, guard rings, the MIM capacitor, the xhigh_po resistor, the
MIM switched bank, the cross-coupled pairs, the cap_var_lvt varactor pair, the
current mirror, the pnp_05v5 group, the bias's devices, the tile test cell), the
inductor model (`chitank/inductor/`), the layout checks
(`chitank/check/`: the spiral read-back, the shield, the guard rings, the taps, and
Magic's extresist of a spiral's metal), the benches
(`chitank/bench/`) and the primitives' test cells
(`designs/primitives/cells.toml`), clean in DRC, LVS and extraction and signed
off by `signoff/primitives.toml`. Of the VCO, the bias and its tail mirror are
drawn in xschem (`designs/vco/vco_bias.sch`, `vco_tail.sch`), laid out from the
primitives (`chitank/primitives/vco_bias.py`) and benched by `signoff/vco.toml` at the
specification's corners and by `signoff/vco_crossings.toml` at the crossings of its
ranges (both include `signoff/vco_bias.part.toml`); their budget and figures are in
`docs/vco.md`. Everything not built yet, or not met, is a row
of `signoff/pending`, which CI prints.

## Set-up and the two commands

On a fresh machine of the project's kind (the EDA tools, `signoff` and the
sky130A kit under `$PDK_ROOT` come with it), from a clone:

| command | what it does |
|---|---|
| `make` | the main job: sets up `build/venv` from `pyproject.toml`, builds every layout and netlist from source (`make primitives`, `make vco`), then signs off the VCO (`signoff run signoff/vco.toml`, then `signoff run signoff/vco_crossings.toml`) |
| `make test` | sets up `build/venv` from `pyproject.toml` and passes the tests (pytest) |

`make signoff-primitives` signs off the primitive test cells
(`signoff run signoff/primitives.toml`). CI runs `bash .ci/run`, which calls
`make test`, builds everything, runs `signoff run` whole on the three
configurations, fails when one fails, and prints `signoff/pending` and each
step's wall time.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows at every corner. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands on `signoff/pending` |
| Magic | draws the cells from the generators' Tcl, with the kit's magicrc; writes .mag and GDS |
| ngspice | the benches |
| KLayout (its Python module) | the layout checks |
| xschem | the VCO's schematics, netlisted in batch mode by `make vco` with `designs/vco/xschemrc` (the kit's xschemrc without its simulator port) |
| patch | the tests' planted cases and faults |
| Python 3.11 or newer with numpy, klayout (0.30.12 to 0.30.x) and pytest | the library and its tests, installed into `build/venv` by the Makefile; every Python command of the Makefile and of the signoff configurations runs `build/venv/bin/python` |

The bound on klayout is the range the checks are run on. Under KLayout 0.30.8 (the
module in /usr/lib/klayout/pymod that a bare `python3` finds), `Region.merged()` of a
layer that holds one polygon returns a region still drawn from its `Layout`, which
reads empty once that `Layout` is freed; the guard-ring check copies each layer into
a flat region of its own before merging.

## The specification

`signoff/primitives.limits.toml`, `signoff/vco.limits.toml` and
`signoff/vco_crossings.limits.toml` are locked copies of the specification;
`signoff/primitives.toml`, `signoff/vco.toml` and `signoff/vco_crossings.toml`
include them. `signoff/pending` lists every row, cell and fault of the
specification not yet built or met, with its reason.

## Layout

```
chitank/            the library: magic.py tech.py stack.py geometry.py cells.py build.py tank.py,
                    primitives/ inductor/ check/ bench/
designs/primitives/ cells.toml: the primitive test cells and their parameters
designs/vco/        the VCO's schematics and symbols (the bias and the tail so far), cells.toml,
                    benches/ (ngspice decks that signoff runs)
signoff/            primitives.toml vco.toml vco_crossings.toml (with vco_bias.part.toml), the locked
                    limits, pending, records/
tests/              test_*.py; cases/ (inputs written here); fixtures/ (from elsewhere); faults/
docs/               model.md (the inductor model's datasheet), tank.md (the bank and the coverage
                    study), devices.md (pairs, gm/Id, varactor, mirror), vco.md (the VCO's current
                    budget and its bias), budget.md (CI cost),
                    review.md (the project's review table)
scripts/            generators of fixtures and of docs' tables (each doc names the command)
```
