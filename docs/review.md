# chitank: review table

Each finding of *Design review of the first-release plan* (R1 to R13) and each case of
issue 6 ("Cases from a second review of the plan"), with the test or run that shows it
handled, what that run printed, and its state. The plan is *chitank: architecture of the
first release*; its sections are cited as "plan, section N".

States: **met** (the named run shows it); **not built yet** (the part, test or bench does
not exist; its row stays on the pending list); **in work** (being built in the same issue,
figure quoted from its own document); for issue 6 also **fixed**, **already handled**,
**still open (and listed)**, **wrong** (the case does not hold).

## Runs quoted

All on the session's machine (8 cores), 2026-12-25, at commit a0be338 unless stated.

| run | command | time (UTC) | what it printed, in short |
|---|---|---|---|
| S1 | `make primitives`, then `signoff run signoff/primitives.toml` | 09:53 | SIGNOFF OPEN; drc, lvs, pex, lock 5/5, 5/5, 5/5, 3/3 passed; spec 1 of 2, open row inductance_agreement |
| S2 | `signoff lock` | 09:53 | LOCK PASS |
| S3 | `signoff run signoff/vco.toml` | 09:54 | SIGNOFF OPEN; every failing row is on the pending list |
| D1 | `ngspice -b designs/review/case1_ring.sp` | 09:54 | figures of case 1 |
| D2 | `ngspice -b designs/review/case2_split_c.sp` | 09:54 | figures of case 2 |
| D6 | `ngspice -b designs/review/case6_dc_r.sp` (from the root, after S1) | 09:54 | figure of case 6 |
| X6 | scratch copy of a0be338 with one `[[cell]]` added to the primitives config (`name = "spiral_square_n3_w10_s2_d250"`, `parasitics = "rc"`), `make primitives`, `signoff extract signoff/primitives.toml spiral_square_n3_w10_s2_d250`; nothing of it committed | 09:54 | FAIL: the resistance extraction failed, `magic exited with -11` |
| X6b | as X6 on a scratch copy of fb52601, for spiral_square_n3_w10_s2_d250 and spiral_square_n3_w12_s2_d300; then Magic alone (`magic -dnull -noconsole` with the kit's magicrc) on X6's flat GDS with signoff's script, one step at a time | 09:49 to 09:52 | both cells FAIL as X6; Magic alone passes `extract all` and ends on signal 11 in `extresist all`, with or without `extresist simplify on` or a tolerance of 1 |
| A4 | arithmetic, written out in the rows of case 4 | - | - |
| M1 | `make primitives`, then `signoff run signoff/primitives.toml` with the model bench, at commit a5c0d5e (figures in *chitank: inductor model datasheet*, section 2) | 10:25 | SIGNOFF PASS primitives; spec row inductance_agreement met, 6.003% at every corner |
| M2 | as M1, at commit 99430f1, with the octagonal and shielded cells and the shield fault (*chitank: inductor model datasheet*, section 2) | 10:39 | SIGNOFF PASS primitives: drc, lvs, pex 10 of 10, spec 2 of 2, faults 1 of 1; inductance_agreement 8.971% |

The D decks are review study decks with ideal elements (D6: the extracted netlist of S1
with the kit's tt models), not signed-off blocks; none runs at a process corner.

## 1. Findings of the first design review

| # | finding, in short | test or run that shows it handled | result | state |
|---|---|---|---|---|
| R1 | With an NMOS tail the outputs hang a VSG,p below VDD, so the varactors' bias follows VDD and pushing equals Kvco; a push bench at the VTUNE ends alone reads it low. | push bench figure `push.pushing_mhz_per_v` at every corner, worst of 5 VTUNE points, VTUNE held to ground; a test in which VTUNE written as {vdd} fails the push bench's own check | - | not built yet (vco:spec:pushing on the pending list) |
| R2 | Greenhouse's sum over parallel segment pairs alone reads an octagon about a third below Mohan, so the locked 20% agreement row could never pass. | tests/test_greenhouse.py: `test_octagon_mohan_and_greenhouse_within_20_percent` (octagon n 3, w 10, s 2, dout 250 um, from the geometry function), `test_octagon_parallel_pairs_alone_read_low` (the parallel-pairs-only sum of the same octagon at least 10% below the full sum), the closed square loop against Grover's closed form, and the inclined filaments against Grover's form for filaments meeting at a point; run M1 (model bench) on the five square test cells; run M2 on the ten cells, with three octagons read back from their Magic-drawn GDS (tests/test_check_spiral.py `test_magic_octagon_reads_back_equal` too) | `make test` on 2026-12-25: all pass; octagon: Mohan 3.567 nH, Greenhouse 3.368 nH of the turns, 5.9% apart; parallel pairs alone give 2.572 nH, 28% below Mohan (one-off computation with the test's own sum, 2026-12-25); M1: l_disagree_pct = 6.003% (at most 20), every corner; M2: 8.971%, worst cell spiral_octagon_n2_w12_s2_d150 | met (M1, M2, tests) |
| R3 | The "one turn removed" fault, set in the schematic, never reached the layout, so it could fail nothing. | read-back part: tests/test_check_spiral.py (each Magic-built square cell and two KLayout-drawn octagons read back equal to the generator; s one grid step off, a segment end one grid step off, a missing or second marker, a met5 bridge between two turns, an extra island each reported or refused); tests/test_bench_model.py `test_layout_differing_from_its_cell_fails`; run M1 reads every cell back before modelling it. Fault part: fault run one_turn_removed (spec:band_low fails) | `make test` on 2026-12-25: all pass; M1: all five cells read back equal to their parameters | read-back met (tests, M1); the fault waits for the VCO (chitank:fault:one_turn_removed) |
| R4 | The swing cross-check used the peak amplitude, (4/pi) Itail Rp, for a peak-to-peak figure: off by 2. | swing cross-check test at a current-limited point against (8/pi) Itail Rp | - | not built yet (tune bench; vco:spec:swing) |
| R5 | With the NMOS pair's ring deleted, a check that only proves the rings it finds closed still passes. | guard-ring fault run (rings derived from the devices in the GDS); test cases: one ring missing, one open by one contact pitch, all present | chitank/check/guard_ring.py derives the rings from the devices found in the GDS. Run G2 (`signoff run signoff/primitives.toml` on the tree of 0353bb1, 2026-12-25, *devices datasheet*, section 6): fault guard_ring_deleted (the tile test cell without its NMOS pair's ring) caught, the check printing "no p+ ring round the NMOS group", and the clean copy passing. tests/test_check_guard_ring.py: every cell of the library built from source passes; tile cases built from the generators (`test_all_rings_present_passes`, `test_ring_deleted_fails`, `test_ring_open_by_one_contact_pitch_fails`, `test_ring_conductor_open_by_one_contact_pitch_fails`, `test_open_search_limit`, `test_cut_dropped_fails_and_one_step_closer_passes`): all rings present (passes), the NMOS ring deleted, a PMOS well without its n+ ring, a ring cut by one contact pitch (0.34 um) in diffusion, li or metal1, a break of 5 um reported open and of 5.005 um missing, one tap contact or mcon removed | met in the primitives (G2, tests); the fault is not yet planted in the VCO (chitank:fault:guard_ring_deleted) |
| R6 | A code that rings down after a hard kick passes the band rows; failing the run on no oscillation turns the tail fault into a crash; no bench showed the bias leaving zero current. | test cases: tail current 0; loop gain 0.9 after a hard kick; the reference with its start-up path cut (powerup_vpp fails) | - | not built yet (vco:spec:powerup_swing; issue 6 case 3 adds a slow-ramp bias bench) |
| R7 | overlap_mhz is wrong or empty at the band edges (holes straddling an edge, gaps wholly outside, one spanning code). | test cases: hole straddling 2.40, hole straddling 2.48, gap wholly outside (passes), one spanning code, codes out of frequency order | - | not built yet (vco:spec:band_overlap) |
| R8 | Start-up gain at the middle code and pushing at the VTUNE ends are read where they are not worst. | a test in which the middle code is not the worst and the figure reports the worst | - | not built yet (vco:spec:startup_gain, vco:spec:pushing) |
| R9 | The shield fault as slot width 0 crashes the generator or draws a plate that passes; a halved tail cannot fail a maximum-current row. | shield part: tests/test_shield.py `test_slot_zero_refused` (slot 0 refused by the generator, not drawn as a plate); tests/test_check_shield.py with the check's absolute bounds (coverage >= 0.6, pieces <= 2 um, slots >= 0.5 um, no hole): `test_solid_plate_fails`, `test_solid_plate_over_shield_fails`, `test_one_slot_bridged_fails`, `test_slot_below_minimum_fails` / `test_slot_at_minimum_passes`, `test_finger_above_maximum_fails`, `test_coverage_below_minimum_fails`, `test_slotted_passes`, `test_octagon_over_the_shield_passes`; tests/test_shield_model.py `test_solid_plate_refused_with_the_checks_message`; fault run shield_slots_filled (tests/faults/shield_slots_filled.patch paints the footprint solid after the fingers) in run M2. Tail part: the tail fault run | `make test` on 2026-12-25: all pass; M2: `PASS faults 1 of 1` (the check passes on the clean copy and prints "is wider than MAX_FINGER_UM" on the patched one); a one-off run of the patched generator on one cell, 2026-12-25, printed "widest piece 250 um: a met1 piece at (-125, -125, 125, 125) um under the footprint is wider than MAX_FINGER_UM = 2 um" | shield part met (tests, M2); the shield fault is still to be planted in the VCO and the tail fault waits for the VCO (chitank:fault:shield_slots_filled, chitank:fault:tail_halved) |
| R10 | CI as first planned took about 110 min on 2 cores, over the 60. | the budget table from measured run times; CI wall time printed by `.ci/run` | *CI budget*, section Measured: `bash .ci/run` at da30e89, 2026-12-25, 18 s total on 2 cores (every step as printed by `.ci/run`); the rows of runs not built keep the plan's estimates (*CI budget*, section Plan) | in work (measured for what is built) |
| R11 | If the primitives config could hold no pending row, the spiral, the read-back, both formulas and the model bench would all have to land at once. | this issue's CI: the primitives sign-off open on the model row alone, every square spiral cell passing drc, lvs and pex | S1: `SIGNOFF OPEN primitives (not signed off): 4 passed; open: spec`; drc, lvs, pex each 5 of 5 passed (lvs: "1 devices and 2 ports match" for each cell); the only failing item is `inductance_agreement: there is no [[bench]] named model yet [open: ...]` | met (S1); CI repeats the same run |
| R12 | VBE/R alone moves the current 1.19x at ff and 0.82x at ss, and a reference on the core's pin lets a core sized for ss draw over 3 mA at ff. | the per-corner budget table in the design notes; current bench at every corner; the bias's current at ff, tt and ss printed | the budget table's device inputs: *devices datasheet*, sections 1 to 4, run D1 (`signoff run signoff/primitives.toml` at a1674ab, 2026-12-25): the pairs' g_diff, c_diff, gm, gds and the tail headroom, gm/Id tables of the lvt and standard devices, the varactor's C-V and Q, the tail mirror's ratio and its spread, at tt, ss and ff, with the rows of section 4 met (varactor_q_min a stretch row, missed) | part: the device figures are in; the bias and its current bench are not built yet (chitank:vco:bias, vco:spec:core_current) |
| R13 | The project's pending list may re-add any row still on the locked list, so a row once met can slip back unseen. | a comparison of signoff/pending with the locked list (`signoff lock`) at each review | S2: `LOCK PASS`; "0 pending rows are not on the locked list"; the project's list holds 29 rows, the locked list 36; chitank:primitive:spiral_square, met by the square spiral, is on the locked list and not on the project's | met for this list (S2); met rows are deleted from the locked list at each review of the lock, outside this repository |

## 2. Second review of the plan (issue 6)

The issue names "doc/design_review.rst"; the project keeps this one table. The issue was
filed with no simulation. Each case was run in the shortest form that shows
it, where one serves; the parts concerned are not built, so the rule that each must meet
goes into its pending row (each rule is appended to that row's reason in signoff/pending).

| case | in short | what was run | result | state |
|---|---|---|---|---|
| 1 | The closed met1 guard ring round the tile is a shorted secondary round the spiral; extraction has no magnetic coupling and no bench sees it. | D1: spiral 4.8 nH, 7 ohm; ring 1.8 nH, 45 ohm; K = 0.204; ac at 2.44 GHz, ring open, closed, and closed only through a p+ bridge under a metal gap | the closed ring adds 1.37 ohm and cuts Q by 17.3%: the case holds, a little worse than the issue's 15%; with 8 squares of p+ under a met1 and li gap the loss is 0.87% | built: the tile test cell tile_square_n3_w10_s2_d250_pgs_nfet_w5_l0p15_nf4_d1_abba holds the tile ring with one gap in li and metal1, 8.62 squares of p+ between the last contacts (guard-ring check on the cell built by `make primitives`, 2026-12-25), signed off in run G2; tests/test_check_guard_ring.py: the tile ring's metal closed reported as a loop round the spiral, its diffusion open, 7.99 squares refused and 8 passing, a gap bridged on metal2 through via1 reported as a loop; the VCO's own tile waits for the VCO |
| 2 | Extraction puts all the spiral's shunt capacitance on one output, so the simulated resonance is low and the outputs falsely unbalanced. | S1's extracted netlist of spiral_square_n3_w12_s2_d300 read; D2: tank 4.8 nH in 4 sections, 0.88 pF, 0.35 pF of spiral capacitance lumped, spread, or absent | S1 puts 355.8 fF on net A and 2.3 fF on net B; D2: lumped reads 59.2 MHz (2.46%) below spread, \|V(P)\|/\|V(N)\| = 0.83; 4 sections read 4.4 MHz below 16 | not built yet (the driver's substitution) |
| 3 | Start-up is shown only by a 10 ns ramp, whose coupling can start a bias whose own start-up path does not work. | no run (bias not built); arithmetic i = C dV/dt | 50 fF x 1.8 V / 10 ns = 9 uA; over 1 ms, 0.09 nA | not built yet (chitank:vco:bias) |
| 4 | The tuning range has no allowance for error in L, leads included. | A4 | with L 5% high the top edge falls to 2.420 GHz; with L 5% low the bottom edge rises to 2.462 GHz; the tuning needed grows from fmax/fmin 1.120 to 1.177, about 10 codes at 40 MHz each before overlap: 3 bits at 40 MHz per code no longer cover; 4 bits, or 3 bits with at least 50 MHz per code | not built yet (chitank:primitive:mim_bank) |
| 5 | The tail mirror spans two supply pins (bias and its PMOS diode on VDDB, tail on VDD). | no run (bias and tail not built); arithmetic dI/I = (gm/Id) dVGS | 8 /V x 30 mV = 24% less tail current; with VDDB at 0 V and VDD up, the diode's node and so the tail's gate sit near 0 V and the tail is fully on (the issue's reading; not simulated) | not built yet (chitank:vco:bias) |
| 6 | After extraction the spiral's wire resistance may stand on net A in series with the marker, and the driver adds the full Rs again. | X6 (parasitics = "rc"); D6 on S1's extraction (parasitics "c", the config's default) | X6 writes no netlist: Magic ends on signal 11 in its resistance extraction (`extresist`; X6b: the same for spiral_square_n3_w12_s2_d300); S1's netlist holds 1 resistor, the marker (w 10, l 2), 5.69 mOhm from A to B at DC; no wire resistance stands in series today, so the double count cannot occur with this config | not built yet (the driver); the rule guards any later "rc" extraction |

### Figures

| case | figure | value | unit | condition | run |
|---|---|---|---|---|---|
| 1 | k_spiral_ring | 0.2041 | - | 0.6/sqrt(4.8 x 1.8) | D1 |
| 1 | r_open | 7.000 | ohm | series R of the spiral at 2.44 GHz, ring open | D1 |
| 1 | r_closed | 8.366 | ohm | ring closed in met1, 45 ohm | D1 |
| 1 | r_added_closed_ohm | 1.366 | ohm | closed minus open | D1 |
| 1 | l_open_nh / l_closed_nh | 4.800 / 4.745 | nH | Im(Z)/omega | D1 |
| 1 | q_open / q_closed | 10.51 / 8.70 | - | Im(Z)/Re(Z) | D1 |
| 1 | q_change_closed_pct | -17.29 | % | closed against open | D1 |
| 1 | rp_change_closed_pct | -17.89 | % | parallel-equivalent R, \|Z\|^2/Re(Z); loop gain scales with it where the spiral sets Rp | D1 |
| 1 | gain_2p1_closed | 1.72 | - | a loop gain of 2.1 scaled by that Rp; the limit is 2 | D1 |
| 1 | r_added_bridged_ohm | 0.0615 | ohm | met1 and li gap, ring closed through 1330 ohm of p+ (8 squares at 166 ohm/sq, res-low) | D1 |
| 1 | q_change_bridged_pct | -0.87 | % | as above | D1 |
| 2 | spiral C on net A / net B | 355.8 / 2.3 | fF | Magic's extraction of spiral_square_n3_w12_s2_d300, parasitics "c", to substrate (no shield yet) | S1 |
| 2 | f_ideal_ghz | 2.4488 | GHz | no spiral capacitance | D2 |
| 2 | f_lumped_ghz | 2.3450 | GHz | 0.35 pF on P | D2 |
| 2 | f_spread_ghz | 2.4042 | GHz | 0.35 pF over 5 nodes, 1/8 1/4 1/4 1/4 1/8 | D2 |
| 2 | f_spread16_ghz | 2.4086 | GHz | 0.35 pF over 17 nodes of 16 sections | D2 |
| 2 | shift_lumped_vs_spread_mhz | -59.2 | MHz | the simulation error of the lumped extraction (issue: about 70) | D2 |
| 2 | shift_lumped_vs_spread_pct | -2.46 | % | as above (issue: about 3) | D2 |
| 2 | shift_spread4_vs_spread16_mhz | -4.4 | MHz | what 4 sections leave out against 16 | D2 |
| 2 | cact_lumped_ff / cact_spread_ff / cact_spread16_ff | 79.6 / 33.0 / 29.6 | fF | capacitance across the tank that the 0.35 pF acts as (issue: 90 and 30) | D2 |
| 2 | balance_lumped / balance_spread | 0.834 / 1.000 | - | \|V(P)\|/\|V(N)\| at each resonance | D2 |
| 3 | ramp current through 50 fF | 9 / 0.00009 | uA | VDDB 0 to 1.8 V in 10 ns / in 1 ms | arithmetic |
| 4 | top edge with L 5% high | 2.48/sqrt(1.05) = 2.420 | GHz | design edge 2.48 GHz at nominal L | A4 |
| 4 | bottom edge with L 5% low | 2.40/sqrt(0.95) = 2.462 | GHz | design edge 2.40 GHz at nominal L | A4 |
| 4 | tuning needed, fmax/fmin | 1.120 x sqrt(1.05/0.95) = 1.177 | - | plan, section 2: about 12% at nominal over the MIM corners, read as fmax/fmin = 1.12 | A4 |
| 4 | span needed at a 2.44 GHz centre | 277 -> 399 | MHz | fmin (r - 1), fmin = 2.44/sqrt(r) | A4 |
| 4 | codes needed at 40 MHz per code | 6.9 -> 10.0 | codes | before any overlap; 3 bits give 8 | A4 |
| 5 | tail current change | -24 | % | gm/Id 8 /V, 30 mV of VDD drop, VDDB held | arithmetic |
| 6 | resistors in the extracted netlist | 1 | - | the marker sky130_fd_pr__res_generic_m5 w 10 l 2; parasitics "c" | S1 |
| 6 | r_ab_dc_mohm | 5.69 | mOhm | DC, A to B, tt models, 27 C | D6 |
| 6 | netlist with parasitics = "rc" | none written | - | `magic exited with -11` | X6 |

Second computations of the decks' figures (closed forms, evaluated in Python on
2026-12-25):

| figure | deck | closed form | closed form gives | deck printed |
|---|---|---|---|---|
| r_added_closed_ohm | D1 | reflected resistance (omega M)^2 Rr / (Rr^2 + (omega Lr)^2), at 2.44 GHz | 1.3664 ohm | 1.3664 ohm |
| l_closed_nh - l_open_nh | D1 | reflected inductance -(omega M)^2 Lr / (Rr^2 + (omega Lr)^2) | -0.0547 nH | -0.0547 nH (4.7453 - 4.8000) |
| f_ideal_ghz | D2 | 1 / (2 pi sqrt(L C)), 4.8 nH, 0.88 pF | 2.4488 GHz | 2.4488 GHz |

Not run: any case at a process corner, with kit devices or with an extracted guard ring
(none is drawn); a mutual inductance computed from the ring's and spiral's geometry (D1
takes the issue's 0.6 nH); coupling between the spiral's sections (D2 takes none); a
resistance extraction of the spiral (X6 ends before one is written).

### Rules for the parts when built

| case | part (pending row) | rule | limit | unit | condition |
|---|---|---|---|---|---|
| 1 | guard_ring (chitank:primitive:guard_ring) | met1 and li broken by one gap over the tile ring's closed p+ diffusion; the p+ between the last contacts either side of the gap at least 8 squares | >= 1.33 | kOhm | p+ at 166 ohm/sq (res-low); keeps the reflected loss <= 1% of the spiral's Rs at 2.44 GHz (D1: 0.87%) |
| 1 | guard-ring check (chitank:check:guard_ring) | the tile's p+ ring closed, its met1 and li open by that gap; no closed loop in li, met1 to met5 or through vias round the spiral's centre | 0 | loops | on the GDS, derived as in plan, section 5 |
| 2 | driver substitution (chitank:model:inductor) | the series branch in at least 4 equal sections; Magic's capacitance on the spiral's net spread over their 5 nodes, half weight at the ends | >= 4 | sections | D2: 4 sections within 4.4 MHz of 16 |
| 3 | bias (chitank:vco:bias) | bias alone, all nodes discharged, VDDB ramped 0 V to nominal in 1 ms, no kick and no .ic: output current within 10% of the design notes' budget figure for that corner | 10 | % | every corner; the locked powerup_swing row stays |
| 4 | bank (chitank:primitive:mim_bank) | band 2.40 to 2.48 GHz covered at every corner with Ls scaled by 1 + e and 1 - e, e the model's stated error of L with leads; 4 bits where 3 do not cover | 5 | % | e until the model states one; tuning fmax/fmin >= 1.177 |
| 5 | bias (chitank:vco:bias) | the bias sends the core a sink current; the tail mirror's PMOS diode on VDD beside the tail, its current counted in the 3 mA at VDD; tail current with VDD 30 mV below VDDB within 5% of nominal, and below 1% of nominal with VDDB at 0 V | 5 / 1 | % | every corner |
| 6 | driver substitution (chitank:model:inductor) | every extracted resistor on the spiral's nets except the marker removed when the series branch goes in; a test that R(OUTP to OUTN) at DC equals the model's Rs plus the leads | 1 | % | DC, every resistor corner |
