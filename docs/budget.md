# CI budget

The limit: a whole `.ci/run` ends within 60 minutes on 2 cores (design review
R10). Each issue that adds runs measures them and updates this page.

## Measured

Runs: `bash .ci/run` on a fresh clone of commit da30e89, with an empty HOME,
on 2026-12-25; once on all 8 cores of the session's machine and once held to
2 cores with `taskset -c 0,1`. The step times are what `.ci/run` printed.

| step | what it runs | wall time, 8 cores | wall time, 2 cores | unit |
|---|---|---|---|---|
| install | tool check, `make venv` (venv from pyproject.toml; pytest from PyPI) | 10 | 10 | s |
| test | `make test`: 60 tests | 1 | 1 | s |
| build-primitives | `make primitives`: 5 square spiral cells, Tcl, Magic, GDS, SPICE | 2 | 2 | s |
| build-vco | `make vco`: not drawn yet | 0 | 0 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: 5 cells, drc, lvs, pex, lock, spec (model row open) | 5 | 5 | s |
| signoff-vco | `signoff run signoff/vco.toml`: no layout yet, rows open | 0 | 0 | s |
| total | | 18 | 18 | s |

One primitive cell's sign-off: `signoff run` on a copy of
signoff/primitives.toml cut to the one cell spiral_square_n3_w12_s2_d300,
2026-12-25, on 2 cores (`taskset -c 0,1`), three runs: 4.84, 4.23 and 4.59 s
wall (drc, lvs, pex, lock and spec together).

### After issue 3 (the inductor model, the read-back and the model bench)

Run: `bash .ci/run` on a fresh clone of commit 8c3161b, empty HOME, 2026-12-25,
held to 2 cores with `taskset -c 0,1`; exit 0, CI PASS. Step times as `.ci/run`
printed them.

| step | what it runs | wall time, 2 cores | unit |
|---|---|---|---|
| install | tool check, `make venv` | 11 | s |
| test | `make test`: 282 passed, 3 xfailed (Magic builds and extractions of a few cells in temporary folders, ngspice runs) | 8 | s |
| build-primitives | `make primitives`: 5 square spiral cells | 2 | s |
| build-vco | `make vco`: not drawn yet | 0 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: drc, lvs, pex, lock, and spec with the model bench at 3 corners (read-back and model of 5 cells, one extracted ngspice run each corner) | 7 | s |
| signoff-vco | `signoff run signoff/vco.toml`: no layout yet, rows open | 0 | s |
| total | | 28 | s |

### After issue 4 (octagonal spirals, the shield, its check and its fault)

Run: `bash .ci/run` on a fresh clone of commit a32753c, empty HOME, 2026-12-25,
held to 2 cores with `taskset -c 0,1`; exit 0, CI PASS. Step times as `.ci/run`
printed them.

| step | what it runs | wall time, 2 cores | unit |
|---|---|---|---|
| install | tool check, `make venv` | 12 | s |
| test | `make test`: 412 passed, 3 xfailed | 22 | s |
| build-primitives | `make primitives`: 10 cells (5 square, 3 octagonal, 2 over the shield) | 5 | s |
| build-vco | `make vco`: not drawn yet | 0 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: drc, lvs, pex of 10 cells, lock, spec with the model bench at 3 corners, and the fault shield_slots_filled (a patched copy rebuilt and the shield check run: 6 s of the 16) | 16 | s |
| signoff-vco | `signoff run signoff/vco.toml`: no layout yet, rows open | 1 | s |
| total | | 56 | s |

### After issue 8 (MOS devices in rings, the MIM bank and its benches)

Run: `bash .ci/run` on a fresh clone of commit d780cfb, empty HOME, 2026-12-25,
held to 2 cores with `taskset -c 0,1`; exit 0, CI PASS. Step times as `.ci/run`
printed them.

| step | what it runs | wall time, 2 cores | unit |
|---|---|---|---|
| install | tool check, `make venv` | 10 | s |
| test | `make test`: 703 passed, 4 xfailed; about 45 s of it are nine ngspice runs that load the kit's whole library (MIM, resistor and MOS bin checks) | 123 | s |
| build-primitives | `make primitives`: 12 cells (2 square, 3 octagonal and 2 shielded spirals, 2 MOS in rings, 3 MIM banks) | 7 | s |
| build-vco | `make vco`: not drawn yet | 0 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: drc, lvs, pex of 12 cells, lock, spec (model bench, three bank benches, 3 corners each), the shield fault | 31 | s |
| signoff-vco | `signoff run signoff/vco.toml`: no layout yet, rows open | 1 | s |
| total | | 172 | s |

The primitives' test cells are at the plan's 12 (plan, section 3); the MIM and the
xhigh_po resistor alone and more spiral sizes are built and extracted by the tests instead.

### After issue 9 (pairs, varactor, tail mirror, their benches)

Run: `bash .ci/run` on a fresh clone of commit c3da330, empty HOME, 2026-12-25,
held to 2 cores with `taskset -c 0,1`; exit 0, CI PASS. Step times as `.ci/run`
printed them. Three helper sessions ran their own tests on the machine's other
cores at the same time, so the test step's time is an upper figure.

| step | what it runs | wall time, 2 cores | unit |
|---|---|---|---|
| install | tool check, `make venv` | 7 | s |
| test | `make test`: 1122 passed, 7 xfailed (Magic builds of the pairs, the varactor and the mirror, their benches' ngspice runs) | 211 | s |
| build-primitives | `make primitives`: 12 cells (4 spirals, 2 shielded spirals, 2 MIM banks, 2 pairs, the varactor pair, the mirror) | 5 | s |
| build-vco | `make vco`: not drawn yet | 0 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: drc, lvs, pex of 12 cells, lock, spec (model, bank3, bank4, pairn, pairp, gmid, varactor and mirror benches at 3 corners, the mirror's 10 mismatch samples at tt), the shield fault | 100 | s |
| signoff-vco | `signoff run signoff/vco.toml`: no layout yet, rows open | 0 | s |
| total | | 323 | s |

### After issue 10 (guard-ring check and fault, tile test cell, bias devices)

Run: `bash .ci/run` on a fresh clone of commit 52b0964, empty HOME, 2026-12-25,
held to 2 cores with `taskset -c 0,1`; exit 0, CI PASS. Step times as `.ci/run`
printed them; no other run shared the machine.

| step | what it runs | wall time, 2 cores | unit |
|---|---|---|---|
| install | tool check, `make venv` | 8 | s |
| test | `make test`: 1406 passed, 8 xfailed (the guard-ring check on every library cell built from source and on its tile cases, the bias devices' Magic builds, extractions and benches) | 338 | s |
| build-primitives | `make primitives`: 12 cells (3 spirals, 1 shielded spiral, the tile, 2 MIM banks, 2 pairs, the varactor pair, the mirror, the bias devices) | 6 | s |
| build-vco | `make vco`: not drawn yet | 0 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: drc, lvs, pex of 12 cells, lock, spec (the issue 9 benches and res, pnp at 3 corners, the mirror's 10 mismatch samples), the faults shield_slots_filled and guard_ring_deleted (7 s together) | 100 | s |
| signoff-vco | `signoff run signoff/vco.toml`: no layout yet, rows open | 0 | s |
| total | | 452 | s |

### After issue 13 (repairs from the third review)

Runs: `bash .ci/run` on two fresh clones of commit 531fa9f, 2026-12-25, side by side on
the session's machine, each held to 2 cores (`taskset -c 0,1` and `taskset -c 2,3`).
Run CA had an empty HOME and the bare environment `env -i PATH=/usr/local/bin:/usr/bin:/bin
TERM=dumb` (its venv is built on the system's Python 3.13 and installs klayout 0.30.14 from
PyPI); run CB had an empty HOME and the session's PATH (Python 3.11, klayout 0.30.12).
Both exit 0, CI PASS. Step times as `.ci/run` printed them.

| step | what it runs | CA, 2 cores | CB, 2 cores | unit |
|---|---|---|---|---|
| install | tool check, `make venv` | 6 | 7 | s |
| test | `make test`: 1544 passed, 12 xfailed (the issue 13 cases: the random draw's spirals and banks built from source with Magic's full DRC, the kit's KLayout deck and netgen LVS; every signoff command run as written on the library built from source, 48 s of it on 8 cores) | 390 | 398 | s |
| build-primitives | `make primitives`: 12 cells | 4 | 5 | s |
| build-vco | `make vco`: not drawn yet | 0 | 0 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: as after issue 10; the three out_of_reach rows now measured as unmet and open | 151 | 147 | s |
| signoff-vco | `signoff run signoff/vco.toml`: no layout yet, rows open | 1 | 1 | s |
| total | | 552 | 558 | s |

### After issue 14 (the VCO's bias and tail mirror)

Run C14: `bash .ci/run` on a fresh clone of commit fef0060, 2026-12-25, 17:36 to 17:46 UTC,
held to 2 cores (`taskset -c 0,1`), with an empty HOME and the bare environment
`env -i PATH=/usr/local/bin:/usr/bin:/bin TERM=dumb`. Exit 0, CI PASS. Step times as
`.ci/run` printed them.

| step | what it runs | wall time, 2 cores | unit |
|---|---|---|---|
| install | tool check (xschem and patch added), `make venv` | 6 | s |
| test | `make test`: 1596 passed, 12 xfailed (the bias's layout built from source with both DRC decks, netgen LVS and the guard-ring check; the bias decks on the xschem netlists) | 411 | s |
| build-primitives | `make primitives`: 12 cells | 4 | s |
| build-vco | `make vco`: vco_bias and vco_tail, Tcl, Magic, GDS, and xschem's two netlists | 1 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: as after issue 13 | 109 | s |
| signoff-vco | `signoff run signoff/vco.toml`: drc, lvs and pex of vco_bias and vco_tail; the benches bias (5 operating points and its post script), bias_ramp (1.2 ms transient) and bias_powerup (1 us transient) at 3 corners, and bias at 10 mismatch samples | 32 | s |
| total | | 563 | s |

### After issue 20 (the bias at the crossings)

Run C20: `bash .ci/run` on a fresh clone of commit ef76f06, 2026-12-25, 23:30 to 23:46 UTC,
held to 2 cores (`taskset -c 0,1`), with an empty HOME and the bare environment
`env -i PATH=/usr/local/bin:/usr/bin:/bin TERM=dumb`. Exit 0, CI PASS. Step times as
`.ci/run` printed them.

| step | what it runs | wall time, 2 cores | unit |
|---|---|---|---|
| install | tool check, `make venv` | 7 | s |
| test | `make test`: 1665 passed, 12 xfailed (the reworked bias's layout with both DRC decks, netgen LVS and the guard-ring check; the bias decks on the xschem netlists, the cut start-up at -40 C and the supply sensitivity with and without the cascode; the operating-point check's cases; the core_dfdi bench at tt on the xschem tail, some 60 s) | 604 | s |
| build-primitives | `make primitives`: 12 cells | 4 | s |
| build-vco | `make vco`: vco_bias and vco_tail, Tcl, Magic, GDS, and xschem's two netlists | 2 | s |
| signoff-primitives | `signoff run signoff/primitives.toml`: as after issue 13 | 94 | s |
| signoff-vco | `signoff run signoff/vco.toml`: drc, lvs and pex of vco_bias and vco_tail; bias (7 points, each the end of a 4 us power-up, and its post script), bias_ramp (1.2 ms transient) and bias_powerup (1 us transient) at 3 corners, and bias at 10 mismatch samples | 107 | s |
| signoff-crossings | `signoff run signoff/vco_crossings.toml`: the same cells and benches at 6 corners and 10 samples | 160 | s |
| total | | 978 | s |

The core_dfdi bench is not in these runs: no row reads it, and signoff's `run` leaves such a
bench out. On the extracted tail it took 76 to 79 s a corner, run one corner at a time,
and 15 to 17 s on the xschem netlist; run W3 of *chitank: VCO design notes* took 90 s for
its three corners on six cores. The C20 run shared the machine with runs W0 to W3, on
other cores.

## Plan (count x cost)

The rows of the plan's budget (*chitank: architecture of the first release*,
section 8), with the measured figure where a run exists. Rows not yet built
keep the plan's estimate and say so.

| item | runs | planned, on 2 cores | measured, on 2 cores | state |
|---|---|---|---|---|
| build and tests | - | 4 min | 617 s (install, test, builds; after issue 20); 400 s after issue 13; 352 s after issue 10 | measured, this page: over the plan's 4 min, inside the total |
| primitives sign-off (<= 12 cells) | 12 cells now | 5 min | 151 s (issue 13, two CI runs side by side); 100 s for 12 cells with every bench and both faults (issue 10); 100 s (issue 9); 31 s (issue 8) | measured, this page |
| vco DRC, LVS, pex | - | 3 min | 16 s for the bias and the tail cells (run C20); 13 s (run C14) | the tile not built yet |
| bias benches (3 corners, 10 samples) | 39 | - | 106 s (run C20, signoff's spec group on vco.toml); 31 s before the points became power-ups (run C14) | measured |
| edges, tune, current, startup, push (3 corners) | 6 + 48 + 12 + 3 + 30 | 17 min | - | not built yet |
| pn (3 corners, 2 K each) | 6 | 3 min | - | not built yet |
| faults with rebuilds | 6 + 3 | 5 min | 7 s for shield_slots_filled and guard_ring_deleted on the primitives | the VCO's faults not built yet |
| crossings: edges, current, startup at 6 corners (fourth review) | 12 + 6 + 18 | 10 min | 160 s for the bias's cells and benches at 6 corners and 10 samples (run C20) | the VCO's benches not built yet |
| total | | about 37 min of the 60 | 978 s (after issue 20); 563 s (after issue 14); 558 s (after issue 13); 452 s (after issue 10) | |
