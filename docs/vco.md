# chitank: VCO design notes — the current budget and the bias

The VCO is a complementary cross-coupled LC oscillator. A PMOS tail on VDD feeds the PMOS
pair, the NMOS pair sits on VSS, and the tank (the met5 spiral over its slotted shield,
the MIM bank and the varactor pair) hangs between OUTP and OUTN. The tail's current comes
from a bias on its own supply pin VDDB, which sends the tail mirror a sink current. This
page holds the budget that sizes that current, and the bias and tail as built
(`designs/vco/vco_bias.sch`, `vco_tail.sch`, laid out by `chitank/primitives/vco_bias.py`,
benched by `signoff/vco.toml`). The core, the tank and the whole tile come next.

## 1. The bias and the tail

The reference is a PTAT current, dVBE / R_B. Q1 (one pnp_05v5 of 3.4 x 3.4 um) and Q8 (eight
of them) sit on VSS. The PMOS mirror MP1, MP2 forces equal currents into two branches,
and the NMOS pair MN1, MN2 holds Q1's emitter E1 and the top of R_B (node X) level, so
that the current is (VBE1 - VBE8) / R_B, some 20 uA. MP3 copies it into MN3, and a 1:6
NMOS mirror (MN3, MN4) sinks the result from the tail's PMOS diode MD on VDD. The tail
MT is 16 times MD.

Start-up: R_A (the 50 kohm res_xhigh_po of the bias's devices) pulls node SU up from
VDDB and MS1 pulls the PMOS gates B down, so that the core leaves its zero-current
state. Once the core runs, node A turns MS2 on, which holds SU near VSS and turns MS1
off. R_A draws VDDB / R_A (about 36 uA at tt) from VDDB all the time.

| device | model | W per finger (um) | L (um) | fingers | role |
|---|---|---|---|---|---|
| MP1, MP2, MP3 | pfet_01v8_lvt | 6 | 3 | 8 each | core mirror and its copy, on VDDB |
| MN1, MN2 | nfet_01v8_lvt | 8 | 2 | 8 each | hold E1 and X level |
| Q1, Q8 | pnp_05v5_W3p40L3p40 | | | 1 and 8 | dVBE |
| R_B | res_xhigh_po_2p85 | 2.85 | 2 x 1.8 | | dVBE / R_B |
| R_A | res_xhigh_po_0p69 | 0.69 | 2 x 7.925 | | start-up pull-up |
| MS1 | nfet_01v8 | 1 | 0.5 | 2 | start-up pull-down of B |
| MS2 | nfet_01v8 | 2 | 1 | 4 | turns the start-up off |
| MN3, MN4 | nfet_01v8 | 4 | 2 | 4 and 24 | the 1:6 sink |
| MD, MT | pfet_01v8 | 20 | 1.2 | 8 and 128 | the 1:16 tail mirror on VDD |

| cell | ports |
|---|---|
| vco_bias | VDDB, ISINK (the sink, to the tail's diode), VSS |
| vco_tail | VDD, IN (the diode), TAIL (to the PMOS pair's common source) |

The schematics are the only place where sizes live; `make vco` netlists them with xschem
in batch mode (LVS view) and the layout generator reads every W, L, finger count and
model from them.

## 2. The current budget

Two rows pull against each other: core_current (at most 3 mA into VDD at every corner,
with mismatch) and startup_gain (a loop gain of at least 2 at ss). Everything that flows
from VDD counts, so the tail mirror's diode does too. The trade is set by three facts:

- The tail follows R_B, whose sheet resistance is 15% high at ss and 15% low at ff.
- ngspice holds res_xhigh_po flat over temperature with the combined library (the body's
  tc1 and tc2 sit on `.model resbody`, which ngspice ignores because the body's r
  depends on node voltages). With those coefficients the body is 18% lower at 100 C
  than at 25 C, so on silicon a current set by R_B is 1.22 times the simulated one at
  ss and 0.86 times it at ff. The bias bench prints both figures, and the budget must
  close on both.
- The loop gain is scarcest at ss (slow devices, a hot and resistive spiral), and the
  highest corrected current is also at ss. Both binding figures sit at one corner, so
  their ratio is fixed at 1.22 by the resistor alone.

Choices, from the table below:

- **Mix: dVBE / R_B only.** dVBE / R rises with temperature and VBE / R falls (*chitank:
  devices datasheet*, section 6: VBE1 / R_A moves 0.72 times at ss and 1.35 times at
  ff, dVBE / R_B 1.09 and 0.91). Every share of VBE / R_A lowers the current at ss
  against tt and ff, where nothing binds. R_A stays in the cell as the start-up pull-up.
- **Mirror 1:16.** The diode costs a seventeenth of the tail. At 1:8 (attempt 2 below)
  the ninth that the diode takes pushed the corrected total at ss over 3 mA.
- **Spiral: octagon n 3, w 20, s 2, dout 280 um over its shield** (Ls 2.69 nH by the
  model), with its series R raised by 11% for current crowding (third review, V7: a
  filament solve puts it 11% above the model at this size). Its Rp at ss is 291 ohm
  against 257 ohm for the octagon n 3, w 15, dout 250 um of the coverage study with a 7%
  allowance (a scratch run of the model, 2026-12-25). L stays under 3 nH, as the
  coverage asks; the coverage itself is rerun with the tank (the next issue).
- **Mismatch: 3 sigma of 3%.** The tail's sigma over mean is a row (bias_spread), and
  the window of the tail is set so that the corrected total at ss stays under 3 mA with
  three times that spread.

Run V0: `make primitives`, then `signoff run signoff/primitives.toml` at d283632,
2026-12-25, 16:53 to 16:55 UTC (SIGNOFF OPEN, open only by the rows that signoff/pending
holds). Run V2: `make vco`, then `signoff run signoff/vco.toml` at ebb349b, 2026-12-25,
17:33 UTC (drc, lvs, pex and lock PASS on vco_bias and vco_tail; spec OPEN by the VCO's own
rows; every bias row met). The table is printed by the script from those runs' outputs:

<!-- generated by `build/venv/bin/python scripts/vco_budget.py build/signoff/primitives/spec build/signoff/vco/spec` from runs V0 and V2 -->

| figure | tt | ss | ff |
|---|---|---|---|
| tail, as simulated (mA) | 1.841 | 1.999 | 1.694 |
| diode (mA) | 0.1188 | 0.1291 | 0.1094 |
| from VDD, as simulated (mA) | 1.960 | 2.128 | 1.803 |
| tc factor R(tnom) / R(T) | 1.0050 | 1.2215 | 0.8604 |
| tail, corrected (mA) | 1.851 | 2.442 | 1.457 |
| from VDD, corrected (mA) | 1.970 | 2.599 | 1.551 |
| sigma over mean of the tail, tt samples (%) | 2.42 | 2.42 | 2.42 |
| from VDD, corrected, with 3 sigma (mA) | 2.113 | 2.788 | 1.664 |
| gm NMOS pair side (mS) | 16.75 | 15.06 | 18.32 |
| gm PMOS pair side (mS) | 6.84 | 6.39 | 7.52 |
| spiral Rp (ohm) | 414 | 291 | 648 |
| bank loss, code 7 (ohm) | 5106 | 2764 | 10463 |
| varactor loss, VTUNE 0 (ohm) | 4792 | 3595 | 7204 |
| tank Rp with the pairs' gds (ohm) | 285 | 214 | 386 |
| loop gain, as simulated | 3.36 | 2.29 | 4.99 |
| loop gain, corrected | 3.37 | 2.58 | 4.66 |
| swing (8 / pi) I Rp (Vpp) | 1.34 | 1.09 | 1.67 |
| least tail for loop gain 2 (mA) | 0.826 | 1.614 | 0.393 |
| most tail for 3 mA from VDD, corrected, no mismatch (mA) | 2.804 | 2.307 | 3.275 |
| steepest varactor tuning (MHz/V) | 373 | 334 | 464 |
| VDDB sensitivity the push share allows (%/V) | 48.8 | 45.2 | 46.6 |
<!-- end of generated text -->

Inputs, each from a named run: the gm/Id tables and the pairs' gds (`gmid`, `pairn`,
`pairp` benches of run V0; gds scaled with the current from its 1.5 mA value), the bank's
loss at its largest code (bank3, code 7, run V0: the bank is resized with the VCO, so
this cell stands in for it), the varactor's loss at VTUNE 0 (run V0), the spiral's model
(`chitank/inductor`, shielded mode with the coverage 0.7348 that the shield check
measured on the 250 um shield in run M2), and the bias bench's tail and its spread
(run V2). Rp is the spiral's, the bank's and the varactor's parallel loss together with
the pairs' output conductance, (gds_n + gds_p) / 2 across the tank (gds of one device
of each pair). The loop gain is
(gm_n + gm_p) / 2 x Rp. The last line is the limit of the bias_vddb_sensitivity row:
we give the tail path a third of the pushing row's 30 MHz/V, and a change dI of the tail
moves the outputs' common mode by dI / 2 / gm_n, which the varactor reads as a change
of VTUNE at its steepest slope.

The budget closes: at ss the loop gain is 2.29 on the simulated tail and the
corrected total with 3 sigma is 2.79 mA.

### Attempts

Scratch runs of the bias decks on edited copies of the schematic's netlist, 2026-12-25,
not kept; each change below was taken into the schematic and rerun there.

| attempt | change | what it gave | next |
|---|---|---|---|
| 1 | core mirror of pfet_01v8 | node B sat at 0.69 to 0.75 V at tt, which left MN2 in triode and E1 - X at 29 to 41 mV of dVBE's 54 mV | lvt devices in the core |
| 2 | 1:8 tail, 10 uA core, 1:24 sink | total from VDD at ss 2.25 mA simulated, 2.71 corrected, 3.04 mA with 3 sigma of 4% | 1:16 tail |
| 3 | MN1, MN2 of W 8, L 4, 16 fingers (sigma 3.6%) | at 200 ns after the 10 ns power-up the tail was at 31% of its value, the core's 10 uA charging 2 x 512 um2 of gate | L 2, 8 fingers |
| 4 | core PMOS at W 4, L 2 (the design after attempt 3) | per-finger sigma 4.2% over seeds 1 to 10 (core PMOS the largest part); VDDB sensitivity 39%/V at ff | 20 uA core, PMOS L 3, W 6 |
| 5 | 20 uA core with the first start-up device (W 1, L 1, 2 fingers) | the start-up took 100 ns at ss; power-up deviation 2.4% | start-up device W 2, L 0.5, 4 fingers |
| 6 | core PMOS at L 4, W 8 | sigma 1.6%, VDDB sensitivity 31%/V, power-up deviation 7.3% at tt | L 3, W 6 (the schematic) |
| 7 | `signoff run signoff/vco.toml` on the working tree just before ebb349b (start-up device W 2, L 0.5, 4 fingers; tail W 25, L 1.5), extracted | power-up deviation 1.83% at ss: the start-up's overshoot decays through the tail's gate, 136 fingers of 25 x 1.5 um | tail W 20, L 1.2, start-up device W 1, L 0.5, 2 fingers: 1.19% (run V2) |

## 3. Figures at three corners (run V2)

Each bench runs on vco_bias and vco_tail as Magic extracted them (parasitics "c"), the
tail held at VSD 0.3 V. bias: one operating point, then VDD 30 mV low, VDDB 50 mV either
side, VDDB at 0 V; its post script prints the currents corrected for the resistor's
temperature coefficients. bias_ramp: every node at 0 V, VDDB ramped in 1 ms, no kick,
the tail averaged over 1.15 to 1.2 ms. bias_powerup: VDD and VDDB ramped from 0 V in
10 ns, the largest deviation from the DC value between 200 ns and 1 us.

<!-- generated by `build/venv/bin/python scripts/vco_budget.py build/signoff/primitives/spec build/signoff/vco/spec` from run V2 -->

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| bias | itail_ma | 1.841 | 1.999 | 1.694 |
| bias | idiode_ma | 0.1188 | 0.1291 | 0.1094 |
| bias | ivdd_ma | 1.96 | 2.128 | 1.803 |
| bias | ivddb_ua | 94.39 | 92.11 | 99.76 |
| bias | ratio | 15.5 | 15.49 | 15.48 |
| bias | vdd_drop_pct | 0.5805 | 0.6994 | 0.5544 |
| bias | vddb_pct_per_v | 30.25 | 33.78 | 32.99 |
| bias | off_pct | 3.224e-05 | 0.0002815 | 2.746e-05 |
| bias | tc_factor | 1.005 | 1.221 | 0.8604 |
| bias | itail_corr_ma | 1.851 | 2.442 | 1.457 |
| bias | ivdd_corr_ma | 1.97 | 2.599 | 1.551 |
| bias_ramp | itail_dc_ma | 1.841 | 1.999 | 1.694 |
| bias_ramp | itail_end_ma | 1.841 | 1.999 | 1.694 |
| bias_ramp | err_pct | 0.0001629 | 0.0001001 | 0.0001771 |
| bias_powerup | itail_dc_ma | 1.841 | 1.999 | 1.694 |
| bias_powerup | itail_200ns_ma | 1.862 | 2.023 | 1.71 |
| bias_powerup | dev_pct | 1.137 | 1.188 | 0.9689 |
<!-- end of generated text -->

## 4. Rows (signoff/vco.toml), run V2

| row | limit | worst | where | status |
|---|---|---|---|---|
| bias_itail_window | 1.62 to 2.11 mA | 1.694 (ff), 1.999 (ss) | ff, ss | met |
| bias_ivdd_corr | at most 2.75 mA | 2.599 | ss | met |
| bias_ramp_start (case 3) | at most 10% | 0.00018% | ff | met |
| bias_powerup_settle | at most 2% | 1.188% | ss | met |
| bias_vdd_drop (case 5) | at most 5% | 0.699% | ss | met |
| bias_vddb_off (case 5) | at most 1% | 0.00028% | ss | met |
| bias_vddb_sensitivity | at most 45 %/V | 33.8 %/V | ss | met |
| bias_spread | sigma/mean at most 0.03 | 0.0242 | tt, 10 samples | met |

The window's least is the budget's least tail for loop gain 2 at ss, rounded up; its
most keeps the corrected total at ss under 3 mA with the 1:15.5 ratio the bench measures
and 3 sigma of 3%. The corrected row holds the same 3 mA less 3 sigma of 3% on the tail
and diode together. The power-up row asks 2%, the settling that the powerup_swing row's
200 ns needs of the tail.

## 5. Second computations and notes

- The temperature correction: `chitank/bench/restc.py` reads the body's tc1 = A + B rs,
  tc2 and tnom from the combined library and rs from the resistor corner's parameter
  file; R(T) / R(tnom) = 1 + tc1 dT + tc2 dT^2. tests/test_bench_bias.py holds it
  within 1e-4 of ngspice on a resistor with the same tc1 and tc2 written on its instance
  line, at -40, 27 and 100 C. The heads' coefficients, which ngspice does apply, are
  not corrected again; R_B's heads are 3.5% of it (2.671 kohm in all, 2.577 kohm of body
  by rs l / w' at tt, from a one-off ngspice op of the two segments, 2026-12-25).
- The PTAT part: the sink's reference over the mirror gains against dVBE / R_B of the
  pnp and res benches on the same devices, within 5% (tests/test_bench_bias.py; about 4%
  apart at tt, because the bias runs the pnps at 20 uA and MN1, MN2 at unequal VDS).
- The tail against 16 times the sink current at the op point, within 5%: the output sits
  at VSD 0.3 V and the diode at about 1.2 V, so the ratio is 15.5 (run V2).
- Case 3: the 1 ms ramp with R_A's upper end moved to VSS (tests/cases/bias_startup_cut.patch)
  gives no current (err_pct 100), so the ramp bench does catch a dead start-up path.
- Mismatch: the schematic netlist carries each device as one instance with m fingers, and
  the kit scales mismatch by the instance's mult, which xschem's LVS view does not
  write. On the schematic the tail's spread is therefore about sqrt(m) too large
  (6.6% at tt in a `signoff sim --schematic` run at bd2df49); the extracted netlist holds
  one device a finger, and the row is judged there (2.4% in run V2).
