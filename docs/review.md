# chitank: review table

Each finding of *Design review of the first-release plan* (R1 to R13), each case of
issue 6 ("Cases from a second review of the plan") and each finding of its third review
(C1, D1 to D3, T1 to T3, V1 to V7; section 3) and fourth review (X1, X2, F1 to F5;
section 4), with the test or run that shows it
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
| 3 | Start-up is shown only by a 10 ns ramp, whose coupling can start a bias whose own start-up path does not work. | no run (bias not built); arithmetic i = C dV/dt | 50 fF x 1.8 V / 10 ns = 9 uA; over 1 ms, 0.09 nA | met (issue 14): the row bias_ramp_start (bench bias_ramp, designs/vco/benches/bias_ramp.sp: every node at 0 V, VDDB ramped in 1 ms, no kick) on the extracted vco_bias and vco_tail, at most 0.00018% from the DC value at every corner (run V2); with R_A's upper end moved to VSS (tests/cases/bias_startup_cut.patch) the same bench reads 100% (tests/test_bench_bias.py) |
| 4 | The tuning range has no allowance for error in L, leads included. | A4 | with L 5% high the top edge falls to 2.420 GHz; with L 5% low the bottom edge rises to 2.462 GHz; the tuning needed grows from fmax/fmin 1.120 to 1.177, about 10 codes at 40 MHz each before overlap: 3 bits at 40 MHz per code no longer cover; 4 bits, or 3 bits with at least 50 MHz per code | not built yet (chitank:primitive:mim_bank) |
| 5 | The tail mirror spans two supply pins (bias and its PMOS diode on VDDB, tail on VDD). | no run (bias and tail not built); arithmetic dI/I = (gm/Id) dVGS | 8 /V x 30 mV = 24% less tail current; with VDDB at 0 V and VDD up, the diode's node and so the tail's gate sit near 0 V and the tail is fully on (the issue's reading; not simulated) | met (issue 14): the bias sends a sink current (ISINK) to the tail's diode on VDD (designs/vco/vco_bias.sch, vco_tail.sch); rows bias_vdd_drop (VDD 30 mV low, the tail node held: at most 0.70%) and bias_vddb_off (VDDB at 0 V: at most 0.00028% of the tail) at every corner on the extracted cells (run V2) |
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

## 3. Third review: before the VCO is drawn

The third review (*Design review of the first-release plan*, section "Third review:
before the VCO is drawn") read the VCO's feasibility on the built devices, drew 25 cells
of the generators at random (seed 20261226), tried the 'tool:' rows again and ran CI on a
clean clone with a bare PATH. Issue 13 repairs C1, D1 to D3 and T1 to T3; the findings V1
to V7 belong to the VCO's issues (14 to 16) and are listed here with their state.

### Runs quoted

All on the session's machine (8 cores), 2026-12-25.

| run | command | what it printed, in short |
|---|---|---|
| C0 | `env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin TERM=dumb bash .ci/run` on a fresh clone of dafa73b | test: 1406 passed, 8 xfailed; signoff-primitives: FAIL faults, guard_ring_deleted "the command fails without the fault" (the clean copy: "no device ... and no spiral ... nothing to judge"); `CI FAIL: signoff-primitives` |
| K1 | `chitank.check.guard_ring._read` on the tile's GDS (tile_square_n3_w10_s2_d250_pgs_nfet_w5_l0p15_nf4_d1_abba, built by `make primitives`), under /usr/bin/python3 (KLayout 0.30.8) and build/venv/bin/python (0.30.12), each region counted after `_read` returned; then one layer read with its Layout kept and dropped | 0.30.8: DIFF, NSDM, MET4 and MET5RES (one polygon each in the GDS) 0 polygons, every other layer as under 0.30.12; the layer with its Layout kept 1 polygon, dropped 0; 0.30.12: 1 either way |
| C1b | a fresh clone of 1162934 in the environment of C0: `make venv`, `make primitives`, `signoff run signoff/primitives.toml` | PASS faults 2 of 2 (guard_ring_deleted and shield_slots_filled); PASS lvs, pex 12 of 12; OPEN drc (the varactor's licon.16 'tool:' row), OPEN spec (the three out_of_reach rows); SIGNOFF OPEN |
| T3 | `ngspice -b designs/review/t3_res_tc.sp` (the kit's ngspice library, res_xhigh_po w 0.69, l 10 um) | 32.59, 29.39 and 25.96 kohm at -40, 27 and 125 C |
| X1 | `pytest tests/test_extresist.py tests/test_layout_figures.py` at 2822bc8 | 40 passed, 3 xfailed |
| L1 | a one-off Python run at 581c59d: the cases draw and past of tests/cases/mim_bank_lu2_*.toml drawn with the latch-up check off (tests/test_mim_bank.py's `_Unchecked`), built by `chitank.build.build_cell` and counted by `tests/layout_runs.magic_full_drc` | draw 80 marks, past (res_l 24.385 um) 80 marks, every one "N-diff distance to P-tap must be < 15.0um (LU.2)" |
| X2 | a one-off Python run at 581c59d: the square spirals of tests/test_extresist.py built by `chitank.build.build_cell`, `chitank.check.extresist.spiral_r_ohm`, and the test's own references (`magic_terms_ohm` of the model's segments, `squares_r_ohm`, `pi.of_spiral(...).rdc_ohm`) | n 3, w 10, dout 250: 7.6462 ohm against 7.6251 (+0.28%), squares 7.3823 (+3.58%), model DC Rs 7.3095; n 2, w 15, dout 150: 1.9342 against 1.9248 (+0.49%), squares 1.9773 (-2.18%), model DC Rs 1.9046 |
| V0 | `make primitives`, then `signoff run signoff/primitives.toml` at d283632, 16:53 to 16:55 UTC | SIGNOFF OPEN, open only by the rows of signoff/pending; the gm/Id, pair, bank and varactor figures that the VCO's budget reads |
| V2 | `make vco`, then `signoff run signoff/vco.toml` at ebb349b, 17:33 UTC | PASS drc, lvs, pex (vco_bias, vco_tail) and lock; spec OPEN by the VCO's own rows; all eight bias rows met (*VCO design notes*, sections 3 and 4) |
| CA, CB | `bash .ci/run` on fresh clones of 531fa9f, each held to 2 cores: CA with an empty HOME and `env -i PATH=/usr/local/bin:/usr/bin:/bin TERM=dumb`, CB with an empty HOME and the session's PATH (*CI budget*, section "After issue 13") | both CI PASS: 1544 passed, 12 xfailed; signoff-primitives SIGNOFF OPEN with faults 2 of 2 passed; 552 and 558 s |

### Findings

| # | finding, in short | test or run that shows it handled | result | state |
|---|---|---|---|---|
| C1 | On a clean clone with a bare PATH, signoff's commands ran the system's `python3` with KLayout 0.30.8, under which the guard-ring check read no diffusion in the tile, so the fault guard_ring_deleted failed on its clean copy. | C0 (the failure), K1 (the cause), C1b; tests/test_config_commands.py: every command of the signoff configurations runs `build/venv/bin/python` (with refused cases `python3`, `/usr/bin/python3`, `python` and an empty command), the venv's KLayout inside pyproject's bound, each fault's check and each bench run as the configuration writes it on the library built from source (benches at tt on the schematic netlists, every figure that a row reads printed); tests/test_check_guard_ring.py `test_layers_outlive_the_layout_they_were_read_from` | K1: under 0.30.8, `Region.merged()` of a layer with one polygon returns a region still drawn from the Layout, which reads empty once `_read`'s Layout is freed; the check now copies each layer into a flat region first and gives the same result under 0.30.8 and 0.30.12 on every library cell (the four checks run under both interpreters on the 12 built cells); pyproject bounds klayout to >=0.30.12,<0.31; C1b: faults 2 of 2 | met (C1b, CA, CB, tests) |
| D1 | The octagon drew met5.1 and met5.2 errors at its inner end at narrow w, and no inner via4 below w 2.02 um. | tests/test_spiral_draw_cases.py on the cases of tests/cases/spiral_draw_cases.toml, each refused with its rule or built from source by Magic and held to Magic's full DRC, the kit's KLayout deck, netgen LVS from the GDS, the read-back and the guard-ring check; tests/test_spiral.py: the least w moved by a larger via4 patched into the rules, a seeded draw (20261226) of 300 octagons whose outlines hold no zero-length or backward edge | the inner point is D about w/sqrt(2) wide over a via square of about that side: below w 2.26 um the point breaks met5.1, below 2.01 um the square holds no via4 cut (Magic's 1.18 um cut with 0.12 um of met5 round it); the generator now refuses both, naming the rule and the least w (2.26 um), and refuses a dout whose sides are too short for their mitres (the met5.2 notch at n 1 came from a last side 5 nm long); the draw's n 1, w 1.6, dout 12.54 and n 4.25, w 1.6, dout 31.69 and w 2.1, 2.25 on n 2, s 2, dout 150 are refused; n 2, w 2.26, s 2, dout 150 and four octagons at their least dout are DRC 0 in both decks, LVS match, read back equal, guard-ring pass; the library's octagons keep their Tcl | met (tests) |
| D2 | mim_bank_b3_w10p835_l28p24_sw0p855_nf14_rl27p82 put the switch's diffusion past the latch-up reach (LU.2). | tests/test_mim_bank.py, latch-up section, cases tests/cases/mim_bank_lu2_*.toml built from source: the draw's bank; res_l 24.38 and 24.385 um on that switch; the wide switch's stated limit; a one-unit bank reached from the ring's sides; the reach refused from a kit file with its layer, rule line, rule name or grows missing, or a grow garbled | the bank grows the ring's drawn tap contacts by the reach that chitank.primitives.mirror.latchup_reach reads from the kit (14.915 um) and refuses a bank whose switch diffusion lies outside, naming the longest res_l it takes; the draw is refused ("takes res_l up to 24.38 um"); 24.38 is clean in Magic's full DRC, 24.385 is refused, and drawn with the check off it gets 80 marks, all LU.2 (run L1; the review counted 100 on the draw, where Magic's `drc list count total` gives 80 in L1); switch_w 23.5 at res_l 24.38 clean; the library's two banks keep their Tcl | met (tests) |
| D3 | The spiral read-back refused tight squares clean in DRC and LVS whose last two segments are shorter than w. | tests/test_spiral_draw_cases.py: the squares n 1.25, 2.25, 2.75 and 3.25 at w 1.6, s 1.6 and their least dout (4.81, 11.21, 14.41, 17.61 um; one 10 nm step less refused) built from source; tests/test_check_spiral.py's refusals (a segment one grid step off, a narrower turn, a bridge) unchanged | the last two sides' boxes lie mostly inside the turn before them, so the inner chain loses two points and no pair of equal caps exists; the read-back now also reads a Manhattan strip from the outer chain and the A cap, and takes it only when the union of w-wide boxes along that centreline gives the drawn outline within TOL_NM; all four read back equal, DRC 0, LVS match; the guard-ring check passes on three, and on n 2.75 (din 0.01 um) reads the spiral's own innermost turn, which covers the centre it cuts from, as a loop: a listed xfail | met for the read-back; the guard-ring case open (chitank:check:spiral) |
| T1 | Magic's licon.16 marks every varactor gate, and the kit's own cap_var_lvt drawn by Magic's device generator gets one mark per gate too. | the pending row primitives:drc:varactor_*/licon.16, reworded to cite this finding; the taps check stands in (tests/test_varactor.py) | C0 and C1b: 580 marks on varactor_w1_l0p18_nf290, open under that row; the kit's cell was not drawn here (no kit device generator is called in this project) | tool row held |
| T2 | The cause written for the "rc" crash was wrong; a plain wire with two port names crashes, one port name does not. | X1: tests/test_extresist.py, with chitank/check/extresist.py (Magic's extresist of a conductor from a port A to a plain label B) | the two-port wire ends on signal 11 (listed xfail), and so does a met5 wire under the rm5 marker with one port or two (listed xfail), which the review did not name; with one port, a 10 x 200 um met5 wire gives 20 squares at Magic's own 29 mOhm/sq, 0.58 ohm (the kit's SPICE sheet, 27.2 mOhm/sq at 27 C, gives 0.544); square spirals n 3, w 10, dout 250 and n 2, w 15, dout 150 um: 7.646 and 1.934 ohm (X2), within 0.28% and 0.49% of the model's segments at Magic's sheets with half-square corners (the rest is Magic's via4 term) and within 3.6% and 2.2% of the count of squares (X2; the tests hold 1% and 5%); the octagon n 2, w 12, dout 150 reads 2.3 times the count (the listed xfail's reason; other octagons probed while the module was written, and not kept, read 1.9 to 3.5 times), so octagons are refused | met for square spirals (X1); the 'tool:' row chitank:tool:rc_extraction names both causes |
| T3 | The bias row said ngspice applies no temperature coefficient to res_xhigh_po; it does where tc1 and tc2 sit on the instance line. | T3; the xfail reason in tests/test_bench_res.py and the rows chitank:vco:bias and signoff/primitives.toml's comment, reworded | T3: R falls 10.9% from -40 to 27 C and 11.7% from 27 to 125 C with the kit's ngspice library; the combined library that signoff loads keeps R_A at 49.99 kohm at 27 C and 49.96 at 100 C (the xfail); the combined library's body tc1 is -1.47e-3 - 5e-7 rs (about -2.47e-3 at rs 2000), the ngspice library's -1.47e-3. The review's absolute figures (35.0, 31.5, 27.8 kohm) are not what T3 printed at the same w and l (32.59, 29.39, 25.96); their ratios agree within 0.2% | met (rewording); the closed-form correction comes with the bias (issue 14) |
| V1 | The tail mirror's diode counts in core_current. | the budget table (*VCO design notes*, section 2) and the bias bench's ivdd_ma, the tail and the diode from VDD; the current bench at every corner comes with the VCO (issue 16) | the mirror is 1:16, its diode 6.5% of the tail (bench ratio 15.5 at VSD 0.3 V); from VDD 2.128 mA simulated and 2.599 mA corrected at ss, 2.79 mA with 3 sigma (run V2) | met for the budget (V2); the current bench waits for the VCO (vco:spec:core_current) |
| V2 | The bias's spread leaves loop gain 1.93 to 2.09 at ss when 3.0 mA holds at ff. | the budget table (scripts/vco_budget.py, runs V0 and V2); the startup bench at ss comes with the VCO (issue 16) | a PTAT-only bias (dVBE / R_B) is highest at ss (1.999 mA against 1.841 at tt and 1.694 at ff, simulated); loop gain 2.29 at ss on the simulated tail, 2.58 on the corrected one, with the w 20, dout 280 um octagon and an 11% crowding allowance; the table closes with 3 sigma of the measured 2.4% | met for the budget (V2); startup_gain waits for the VCO |
| V3 | The combined library holds res_xhigh_po flat over temperature. | the bias bench's post script (chitank/bench/bias_tc.py, the coefficients read by chitank/bench/restc.py) and the row bias_ivdd_corr; tests/test_bench_bias.py: R(T) / R(tnom) against ngspice on a resistor with the same tc1 and tc2 on its instance line, within 1e-4 at -40, 27 and 100 C | factor 1.2215 at ss and 0.8604 at ff; corrected total 2.599 mA at ss against the row's 2.75 (run V2) | met (V2, tests) |
| V4 | The coverage study leaves out the built devices' capacitance. | the study rerun | - | not built yet (issue 15, chitank:primitive:mim_bank) |
| V5 | Pushing where the core is voltage-limited. | push bench | - | not built yet (issue 16) |
| V6 | Transients of the extracted tile are slow. | merged fingers and the budget page | - | not built yet (issue 15) |
| V7 | The model's Rs leaves out current crowding. | the budget's allowance (scripts/vco_budget.py, CROWDING) | the spiral octagon n 3, w 20, dout 280 um takes its series R 11% above the model's (the review's figure at that size); Rp at ss 291 ohm with it | met by allowance (V2); no crowding term in the model |

## 4. Fourth review: the bias and tail at the crossings

The fourth review (*Design review of the first-release plan*, section "Fourth review: the
bias and tail as built, at the crossings") worked the bias of issue 14 through at the
crossings of the specification's ranges. Issue 20 answers X1, F1, F2 and F5 with the
reworked bias of *chitank: VCO design notes*, section 1; X2, F3 and F4 belong to the next
issue.

### Runs quoted

W0 to W3 as *chitank: VCO design notes*, section 6, gives them; all on the session's
machine, 2026-12-25.

| run | command | what it printed, in short |
|---|---|---|
| W0 | `make primitives`, `signoff run signoff/primitives.toml` | SIGNOFF OPEN, open only by the rows of signoff/pending; the budget's device figures |
| W1 | `make vco`, `signoff run signoff/vco.toml` | PASS drc, lvs, pex, lock; OPEN spec by the VCO's own rows; every bias row met |
| W2 | `signoff run signoff/vco_crossings.toml` | PASS drc, lvs, pex, lock; OPEN spec: the VCO's rows and bias_ivdd_corr at the three hot crossings with the resistors low, all on signoff/pending |
| W3 | `signoff sim signoff/vco.toml core_dfdi` | df/dItail -76.5 (tt), -27.4 (ss), -105.5 (ff) MHz/mA |

### Findings

| # | finding, in short | test or run that shows it handled | result | state |
|---|---|---|---|---|
| X1 | At slow and cold on 1.62 V the bias core ran out of headroom: MP1 in triode, E1 - X 21 mV, a tail of 0.567 mA. | the bias benches at slow_cold in signoff/vco_crossings.toml (W2); the drops of every branch there (*VCO design notes*, section 3); startup_gain and powerup_swing there wait for the VCO | an amplifier holds E1 and X level, so no diode stacks on VBE: MP1 and MP2 keep 0.76 V, X - E1 0.2 mV, the tail 1.176 mA (the PTAT current at -40 C with R_B high); power-up within 0.38% at 200 ns, the 1 ms ramp within 0.0002% | met for the bias (W2); the VCO's rows there open (vco_crossings:spec:*) |
| X2 | The largest current falls at fast, hot, res low; the least loop gain at ss, hot, res high. | the budget over the crossings | the bias bench's current from VDD is 2.966 mA at most (fast_hot_high_supply, row bias_ivdd_most, W2), but corrected for the resistor's tc it is 3.42 to 3.53 mA at the three hot crossings with the resistors low against 2.75 | not built yet (next issue); listed as vco_crossings:spec:bias_ivdd_corr |
| X2a | Three statements gave as met bias figures that hold only with res_xhigh_po flat. | the crossings' core_current row of signoff/pending; *VCO design notes*, sections 2 and 3 | with the tc: 3.526 mA from VDD (W2), bias_supply_sensitivity failing at slow_low_passives | reworded |
| F1 | The tail moved 40 to 45 %/V with VDD and VDDB together, and df/dItail turns that into pushing. | row bias_supply_sensitivity (at most 15 %/V) at every corner of both configurations; the core_dfdi bench (W3); tests/test_bench_bias.py `test_supply_sensitivity_against_gds_over_gm` | 4.2 to 7.3 %/V at the three corners (W1), 3.7 to 13.8 %/V at the crossings (W2, slow_cold worst); df/dItail -76.5, -27.4, -105.5 MHz/mA; the tail path's pushing 6.7, 4.0, 7.4 MHz/V as measured, 21.0, 8.2, 26.3 MHz/V at the row's limit (*VCO design notes*, section 3) | met (W1, W2); the push bench waits for the VCO |
| F2 | The bias bench moved VDDB alone with the tail at a fixed VSD. | the reworked bias deck: the tail into a DC copy of the pairs, both supplies moved (bias.supply_pct_per_v); VDDB alone and case 5 kept | as F1; VDDB alone 1.0 to 1.7 %/V, VDD 30 mV low 0.08 to 0.41% | met (W1, W2) |
| F3 | The reference's noise reaches the tail through 1:96. | a .noise deck and the RC low-pass on MT's gate | - | not built yet (next issue) |
| F4 | The varactor is benched above the running core's mean level. | the varactor at the mean level | - | not built yet (next issue) |
| F5 | One bias run printed a figure from an operating point with a 14 mA tail and a node at 6.9e15 V. | chitank/bench/op_bounds.py on every DC point of the three bias decks (post scripts); tests/test_op_bounds.py: the 6.9e15 V node and the 14 mA tail planted, cases just inside and just past each bound, only the last point counted, missing and garbled files and supply | every point inside the supplies in W1 and W2; before the decks reached their points by a power-up, signoff's ngspice settled there at tt and in 6 of 10 samples (12.3 to 12.8 mA of tail), and the check failed those runs | met (W1, W2, tests) |
