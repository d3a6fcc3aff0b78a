# chitank: VCO design notes — the current budget and the bias

The VCO is a complementary cross-coupled LC oscillator. A PMOS tail on VDD feeds the PMOS
pair, the NMOS pair sits on VSS, and the tank (the met5 spiral over its slotted shield,
the MIM bank and the varactor pair) hangs between OUTP and OUTN. The tail's current comes
from a bias on its own supply pin VDDB, which sends the tail mirror a sink current. This
page holds the budget that sizes that current, and the bias and tail as built
(`designs/vco/vco_bias.sch`, `vco_tail.sch`, laid out by `chitank/primitives/vco_bias.py`,
benched by `signoff/vco.toml` at the specification's corners and by
`signoff/vco_crossings.toml` at the crossings of its ranges). The core, the tank and the
whole tile come next.

## 1. The bias and the tail

The reference is a PTAT current, dVBE / R_B. Q1 (one pnp_05v5 of 3.4 x 3.4 um) and Q8 (eight
of them) sit on VSS. MP1 and MP2, equal PMOS current sources on VDDB, feed Q1's emitter E1
and the top of R_B (node X), and a five-transistor amplifier (MA1 to MA5) drives their
gates G so that X sits at E1's level: the current is then (VBE1 - VBE8) / R_B, some 20 uA.
MP3 copies it into MN3, and a 1:6 NMOS mirror (MN3, MN4) sinks six times it from the tail's
PMOS diode MD on VDD, through the cascode MN4C. The tail MT is 16 times MD.

Nothing but the current source's saturation sits between VDDB and a VBE: the amplifier
holds the levels from the side, where the earlier bias stacked a PMOS diode, an NMOS level
shifter and the VBE. At slow and cold on 1.62 V (section 3) MP1 and MP2 keep 0.76 V across
them.

The amplifier's tail is MA5, a copy of MNA, which R_A (the bias devices' 0.69 um
res_xhigh_po, now 2 x 15.85 um) feeds from VDDB, plus MA6, a copy of MN5 on the cascode's
bias line VB. MA5's part does not need the core to run, so the amplifier is alive when the
start-up lets go; MA6's part follows the PTAT current.

Start-up: MPU pulls SU up, MS1 pulls G down and MSX pulls the tail's gate down. Once the
PMOS copy MP5 sources more than MS3's small sink (a copy of MNA), SD rises, MS2 holds SU at
VSS and MS1 and MSX let go. MSX matters for the power-up: without it the tail's gate (some
55 pF of MD and MT) comes down from VDD on the sink's 120 uA alone, and in scratch runs
the tail came within 2% only 185 to 283 ns after the 10 ns ramp. At 27 C the core also
leaves its zero-current state on leakage alone; at -40 C only the start-up starts it
(section 6).

| device | model | W per finger (um) | L (um) | fingers | role |
|---|---|---|---|---|---|
| MP1, MP2, MP3 | pfet_01v8_lvt | 4 | 2 | 8 each | PTAT current sources and their copy, on VDDB |
| MP4, MP5 | pfet_01v8_lvt | 4 | 2 | 2 each | copies for the cascode's bias and the start-up's sense |
| MA1, MA2 | nfet_01v8_lvt | 8 | 2 | 8 each | the amplifier's input pair, on X and E1 |
| MA3, MA4 | pfet_01v8_lvt | 6 | 3 | 4 each | its mirror load, output G |
| MA5, MNA | nfet_01v8 | 4 | 2 | 2 each | its tail from R_A |
| MA6, MN5 | nfet_01v8 | 1 | 8 | 4 and 2 | its tail from VB; VB's diode |
| Q1, Q8 | pnp_05v5_W3p40L3p40 | | | 1 and 8 | dVBE |
| R_B | res_xhigh_po_2p85 | 2.85 | 2 x 1.88 | | dVBE / R_B |
| R_A | res_xhigh_po_0p69 | 0.69 | 2 x 15.85 | | the amplifier's bias |
| MPU | pfet_01v8 | 1 | 1 | 2 | start-up pull-up of SU |
| MS1 | nfet_01v8 | 1 | 2 | 2 | start-up pull-down of G |
| MSX | nfet_01v8 | 4 | 0.5 | 4 | start-up pull-down of the tail's gate |
| MS2, MS3 | nfet_01v8 | 4 and 0.42 | 0.5 and 4 | 4 and 2 | the start-up's release and its threshold |
| MN3, MN4 | nfet_01v8 | 8 | 2 | 4 and 24 | the 1:6 sink |
| MN4C | nfet_01v8 | 8 | 0.5 | 24 | the sink's cascode, gate on VB |
| MD, MT | pfet_01v8 | 20 | 1.2 | 16 and 256 | the 1:16 tail mirror on VDD |

| cell | ports |
|---|---|
| vco_bias | VDDB, ISINK (the sink, to the tail's diode), VSS |
| vco_tail | VDD, IN (the diode), TAIL (to the PMOS pair's common source) |

The schematics are the only place where sizes live; `make vco` netlists them with xschem
in batch mode (LVS view) and the layout generator reads every W, L, finger count and
model from them. The tail is 16 and 256 fingers of 20 um rather than 8 and 128 of 40:
the Mirror primitive refuses a 40 um finger, whose middle lies 21.4 um from the ring's
taps, past the latch-up rule LU.3 (14.9 um).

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
  against tt and ff, where nothing binds.
- **Mirror 1:16.** The diode costs a sixteenth of the tail.
- **Spiral: octagon n 3, w 20, s 2, dout 280 um over its shield** (Ls 2.69 nH by the
  model, `chitank/vco_spiral.py`), with its series R raised by 11% for current crowding
  (third review, V7). L stays under 3 nH, as the coverage asks; the coverage itself is
  rerun with the tank (the next issue).
- **Mismatch: 3 sigma of 3%.** The tail's sigma over mean is a row (bias_spread), and
  the window of the tail is set so that the corrected total at ss stays under 3 mA with
  three times that spread.
- **R_B: 2 x 1.88 um.** As simulated, it puts the tail at ff 2.4% above the window's
  least (1.62 mA) and the current from VDD at fast, hot and 1.98 V 1.1% below the
  crossings' 3 mA (section 3). Corrected for the resistor's tc, the current from VDD at
  fast, hot and 1.98 V is over 3 mA (3.526 mA, run W2, section 5).

The bias bench feeds the tail into a DC copy of the pairs (the pair sizes of *chitank:
devices datasheet*, section 1, each cross-coupled side's gate on its drain and the PMOS
wells on their common source), so the tail sits where the core puts it. Runs W0 to W2 are
`signoff run signoff/primitives.toml`, `signoff run signoff/vco.toml` and
`signoff run signoff/vco_crossings.toml` after `make primitives` and `make vco` at ef76f06
(section 6 names them in full). The table is printed by the script from their outputs:

<!-- generated by `build/venv/bin/python scripts/vco_budget.py build/signoff/primitives/spec build/signoff/vco/spec build/signoff/vco_crossings/spec` from runs W0, W1 and W2 -->
| figure | tt | ss | ff |
|---|---|---|---|
| tail, as simulated (mA) | 1.830 | 1.997 | 1.660 |
| diode (mA) | 0.1160 | 0.1274 | 0.1047 |
| from VDD, as simulated (mA) | 1.946 | 2.125 | 1.764 |
| tc factor R(tnom) / R(T) | 1.0050 | 1.2215 | 0.8604 |
| tail, corrected (mA) | 1.839 | 2.440 | 1.428 |
| from VDD, corrected (mA) | 1.956 | 2.595 | 1.518 |
| sigma over mean of the tail, tt samples (%) | 2.84 | 2.84 | 2.84 |
| from VDD, corrected, with 3 sigma (mA) | 2.123 | 2.817 | 1.648 |
| gm NMOS pair side (mS) | 16.67 | 15.05 | 18.02 |
| gm PMOS pair side (mS) | 6.81 | 6.39 | 7.43 |
| spiral Rp (ohm) | 414 | 291 | 648 |
| bank loss, code 7 (ohm) | 5106 | 2764 | 10463 |
| varactor loss, VTUNE 0 (ohm) | 4792 | 3595 | 7204 |
| tank Rp with the pairs' gds (ohm) | 285 | 214 | 389 |
| loop gain, as simulated | 3.35 | 2.29 | 4.95 |
| loop gain, corrected | 3.36 | 2.58 | 4.62 |
| swing (8 / pi) I Rp (Vpp) | 1.33 | 1.09 | 1.64 |
| least tail for loop gain 2 (mA) | 0.826 | 1.614 | 0.393 |
| most tail for 3 mA from VDD, corrected, no mismatch (mA) | 2.807 | 2.309 | 3.280 |
| steepest varactor tuning (MHz/V) | 373 | 334 | 464 |
| VDDB sensitivity the push share allows (%/V) | 48.8 | 45.2 | 46.8 |
<!-- end of generated text -->

Inputs, each from a named run: the gm/Id tables and the pairs' gds (`gmid`, `pairn`,
`pairp` benches of run W0; gds scaled with the current from its 1.5 mA value), the bank's
loss at its largest code (bank3, code 7, run W0: the bank is resized with the VCO, so
this cell stands in for it), the varactor's loss at VTUNE 0 (run W0), the spiral's model
(`chitank/inductor`, shielded mode with the coverage 0.7348 that the shield check
measured on the 250 um shield in run M2), and the bias bench's tail and its spread
(run W1). Rp is the spiral's, the bank's and the varactor's parallel loss together with
the pairs' output conductance, (gds_n + gds_p) / 2 across the tank (gds of one device
of each pair). The loop gain is (gm_n + gm_p) / 2 x Rp. The last line is the limit of the
bias_vddb_sensitivity row: we give the tail path a third of the pushing row's 30 MHz/V,
and a change dI of the tail moves the outputs' common mode by dI / 2 / gm_n, which the
varactor reads as a change of VTUNE at its steepest slope.

The budget closes at the three corners: at ss the loop gain is 2.29 on the simulated
tail and the corrected total with 3 sigma is 2.82 mA. It does not close at the hot
crossings with the resistors low (section 3), where the corrected current is 3.4 to
3.5 mA; that budget is the next issue's (fourth review, X2).

## 3. The crossings and the tail

The fourth review worked the earlier bias through at the crossings of the specification's
ranges and found it starved at slow and cold (X1) and the tail moving 41 to 47.5 %/V when
VDD and VDDB move together into the pairs (F1, F2). Both are met as simulated, with
res_xhigh_po flat over temperature, at the three corners and the six crossings of
`signoff/vco_crossings.limits.toml`. Counted with the resistor's tc, the supply figure
fails at slow_low_passives (below).

### Headroom at slow and cold (X1)

At slow_cold (ss, 1.62 V, -40 C, res and cap high) the earlier core left MP1 at VSD
0.144 V in triode and E1 - X at 21 mV of dVBE's 42 mV, and its tail was 0.567 mA. The
drops of the reworked bias there, from the operating point that run W2's bias bench wrote
(op_nominal.txt at slow_cold):

| branch | drops, top to bottom (V) | sum (V) |
|---|---|---|
| MP1, Q1 | VSD 0.759, VBE1 0.861 | 1.62 |
| MP2, R_B, Q8 | VSD 0.759, dVBE 0.043, VBE8 0.818 | 1.62 |
| MA3, MA1, MA5 | VSG 0.827, VDS 0.495, VDS 0.298 | 1.62 |
| MP4, MN5 (VB) | VSD 0.693, VGS 0.927 | 1.62 |
| MD, MN4C, MN4 | VSG 1.199, VDS 0.210, VDS 0.211 | 1.62 |
| MT, PMOS pair, NMOS pair | VSD 0.227, VSG 0.697, VGS 0.696 | 1.62 |

X sits 0.2 mV above E1 there and the tail is 1.176 mA, the PTAT current of -40 C with
R_B high, not a starved one. The tail's own VSD (0.227 V) is what the pairs leave at slow and cold:
their VSG and VGS at -40 C take 1.39 V of the 1.62.

### Both supplies (F1, F2)

As simulated, with the resistor flat, the row bias_supply_sensitivity holds the tail's
change to 15 %/V with VDD and VDDB moved together by 50 mV either side, at every corner of
both configurations. The earlier bias moved the tail by VDDB through its core (MN2's drain
followed VDDB, and so did MP1's VSD), and by VDD through MN4's drain and MT's VSD. Now the
amplifier holds E1 and X level whatever VDDB does (the VDDB-alone figure is 1.0 to
1.7 %/V), MN4C holds MN4's drain (0.1 to 0.8 %/V in the scratch runs of attempt 3), and what
is left is MT: its VSD follows VDD one for one, and at slow and cold it has 0.23 V. The
worst corner is slow_cold, 13.8 %/V (run W2).

With the resistor's tc the row fails at slow_low_passives (ss, 1.62 V, 100 C, res and
cap low). There R_B is 16% below its flat value (tc factor 1.189), so the tail is near
its corrected 3.218 mA rather than the simulated 2.707 mA (run W2, section 4), and the
larger VSG and VGS of the pairs leave MT less than the 0.333 V of run W2. MT's output
conductance then takes the figure past 15 %/V in a run with the body's tc written on
each res_xhigh_po instance (outside the named runs, not kept). signoff runs the
resistor flat, so its 10.84 %/V at that crossing (run W2) is the flat figure.

The F5 finding is handled in the benches: every DC point of the three bias decks is
written (op_<point>.txt) and the post scripts fail a run whose point has a node outside
-0.5 V to VDD + 0.5 V or a source current over 10 mA (`chitank/bench/op_bounds.py`).
res_xhigh_po's voltage coefficient turns the body's resistance negative some 10 V across,
and on the extracted netlists with signoff's ngspice settings (`ngbehavior=hsa`) a DC
sweep of VDDB from 0 V settled there at tt and in 6 of 10 mismatch samples (12.3 to
12.8 mA of tail, nodes at 1e9 to 1e15 V), and an op started from nodesets did so in one
sample; the check failed each of those runs. At ff such an op ended on an ngspice error
(an overflow in the resistor's expression), which voids the run. The bias deck
now reaches each point by a 4 us power-up from 0 V, and the ramp and power-up decks take
their DC value from an op started by nodesets near the bias's levels, given 500 Newton
steps before it falls back on gmin stepping.

### df/dItail and the pushing that the row leaves (F1)

The core_dfdi bench (`chitank/bench/core_dfdi.py`, deck `designs/vco/benches/core_dfdi.sp`)
feeds the library's pairs from the extracted tail mirror, the tail set by an ideal sink
into IN, on the model's tank: the spiral's pi model above with its crowding allowance,
bank3 at code 4 and the varactor at VTUNE 0, 50 fF on each output. It counts cycles from
an .ic of 1 V differential and takes f0 at 112.5 and 125 uA into IN. No row reads it, so
`signoff run` leaves it out; run W3 is `signoff sim signoff/vco.toml core_dfdi` at
ef76f06.

<!-- generated by `build/venv/bin/python scripts/vco_budget.py --dfdi build/signoff/vco.sim.core_dfdi/spec build/signoff/vco/spec` from runs W3 and W1 -->
| corner | f at the lower tail (GHz) | f at the higher tail (GHz) | tails (mA) | swing (Vpp) | df/dItail (MHz/mA) |
|---|---|---|---|---|---|
| tt | 2.4991 | 2.4843 | 1.807 and 2.001 | 1.82 and 1.92 | -76.5 |
| ss | 2.4335 | 2.4282 | 1.797 and 1.993 | 1.34 and 1.47 | -27.4 |
| ff | 2.4777 | 2.4572 | 1.804 and 1.998 | 2.11 and 2.20 | -105.5 |

The pushing that the tail path gives is the tail's supply sensitivity times the tail times
df/dItail. With the measured sensitivity (run W1) and with the row's limit of 15 %/V:

| corner | tail (mA) | supply sensitivity (%/V) | pushing, measured sensitivity (MHz/V) | pushing at 15 %/V (MHz/V) |
|---|---|---|---|---|
| tt | 1.830 | 4.76 | 6.7 | 21.0 |
| ss | 1.997 | 7.27 | 4.0 | 8.2 |
| ff | 1.660 | 4.23 | 7.4 | 26.3 |
<!-- end of generated text -->

At the row's limit the tail path alone would take 70 to 90% of the pushing row's 30 MHz/V
at tt and ff; as measured it takes 13 to 25%. The push bench of the core issue measures the
pushing itself, with the amplitude and the common mode that this path leaves out.

### Attempts

Scratch runs on schematic netlists, 2026-12-25, with a corner header of our own and
without signoff's ngspice settings; none is kept. Each change was taken into the
schematic and rerun by signoff.

| attempt | change | what it gave | next |
|---|---|---|---|
| 1 | the earlier self-biased core, tail into the pairs' copy, at all eight corners | slow_cold: tail 0.567 mA, VDD and VDDB together 705 %/V; elsewhere 22.6 to 63.4 %/V | a core with no diode on VBE |
| 2 | amplifier core (MP1 to MP3 at L 3, W 6, amplifier tail from the sink's diode D, start-up released by D), the earlier sink and tail | VDDB alone 0.05 to 0.3 %/V; together 11.1 to 14.7 %/V at the three corners, 22.1 at slow_low_passives | a longer sink, then a cascoded one |
| 3 | sink at L 4 to 8 um, then the cascode MN4C with VB from MP4 and MN5 | the sink's part 4.5 to 7.3 %/V at L 4 to 8, 0.1 to 0.8 %/V with the cascode | a wider tail for slow_cold |
| 4 | tail of pfet_01v8_lvt, L 0.5 to 2 um | MT's part rose (lvt's output conductance): 24 to 50 %/V at tt | pfet_01v8, W 40 to 80 um a finger |
| 5 | MT of pfet_01v8 at W 40, 60 and 80 um, L 1.2 and 2 um | slow_cold 15.3 to 18.5 %/V with the sink uncascoded; with the cascode 13.2 (W 60) and 14.0 (W 40); the power-up took 260 to 360 ns to come within 2%, the start-up kicking twice, and 60 to 140 ns longer at W 60 | W 40, a faster start-up |
| 6 | start-up sensed at the PMOS copy MP5, amplifier tail from R_A, MSX on the tail's gate, MP1 to MP5 at L 2, W 4 | power-up within 2% by 106 to 143 ns; VDDB alone 2 to 3.6 %/V from R_A's current in the amplifier | amplifier tail half from VB (MA6) |
| 7 | MA6 | VDDB alone 1 to 1.7 %/V; together 13.9 %/V at slow_cold | the schematic |
| 8 | R_B 2 x 1.85 um, run by signoff | 3.011 mA from VDD at fast_hot_high_supply against 3 mA | R_B 2 x 1.88 um |

## 4. Figures at the corners (runs W1 and W2)

Each bench runs on vco_bias and vco_tail as Magic extracted them (parasitics "c"), the
tail into the pairs' DC copy. bias: the operating point, then VDD 30 mV low, VDDB 50 mV
either side, VDD and VDDB together 50 mV either side, VDDB at 0 V, each the settled end of
a 4 us power-up; its post script checks every point and prints the currents corrected for
the resistor's temperature coefficients. bias_ramp: every node at 0 V, VDDB ramped in
1 ms, no kick, the tail averaged over 1.15 to 1.2 ms. bias_powerup: VDD and VDDB ramped
from 0 V in 10 ns, the largest deviation from the DC value between 200 ns and 1 us. The
first table is the three corners of the specification, the second the crossings.

<!-- generated by `build/venv/bin/python scripts/vco_budget.py build/signoff/primitives/spec build/signoff/vco/spec build/signoff/vco_crossings/spec` from runs W1 and W2 -->
| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| bias | itail_ma | 1.83 | 1.997 | 1.66 |
| bias | idiode_ma | 0.116 | 0.1275 | 0.1047 |
| bias | ivdd_ma | 1.946 | 2.125 | 1.764 |
| bias | ivddb_ua | 141.8 | 123.3 | 172.2 |
| bias | ratio | 15.78 | 15.67 | 15.85 |
| bias | headroom_v | 0.6053 | 0.4007 | 0.8168 |
| bias | vdd_drop_pct | 0.1137 | 0.1878 | 0.09219 |
| bias | vddb_pct_per_v | 1.06 | 1.257 | 1.169 |
| bias | supply_pct_per_v | 4.759 | 7.27 | 4.23 |
| bias | off_pct | 0.003951 | 0.003645 | 0.003716 |
| bias | tc_factor | 1.005 | 1.221 | 0.8604 |
| bias | itail_corr_ma | 1.839 | 2.44 | 1.428 |
| bias | ivdd_corr_ma | 1.956 | 2.595 | 1.518 |
| bias_ramp | itail_dc_ma | 1.83 | 1.997 | 1.66 |
| bias_ramp | itail_end_ma | 1.83 | 1.997 | 1.66 |
| bias_ramp | err_pct | 0.0007103 | 0.001652 | 0.0001205 |
| bias_powerup | itail_dc_ma | 1.83 | 1.997 | 1.66 |
| bias_powerup | itail_200ns_ma | 1.828 | 1.998 | 1.659 |
| bias_powerup | dev_pct | 0.1064 | 0.05217 | 0.03435 |

| bench | figure | tt | slow_cold | fast_hot_low_supply | fast_hot_high_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|
| bias | itail_ma | 1.83 | 1.176 | 2.747 | 2.791 | 2.707 | 1.219 |
| bias | idiode_ma | 0.116 | 0.07637 | 0.1739 | 0.1748 | 0.1737 | 0.07679 |
| bias | ivdd_ma | 1.946 | 1.252 | 2.921 | 2.966 | 2.88 | 1.296 |
| bias | ivddb_ua | 141.8 | 90.71 | 163.2 | 205 | 154.4 | 147 |
| bias | ratio | 15.78 | 15.4 | 15.8 | 15.97 | 15.58 | 15.87 |
| bias | headroom_v | 0.6053 | 0.2267 | 0.5896 | 0.9458 | 0.333 | 0.8614 |
| bias | vdd_drop_pct | 0.1137 | 0.4132 | 0.1263 | 0.07702 | 0.2948 | 0.0927 |
| bias | vddb_pct_per_v | 1.06 | 1.003 | 1.554 | 1.125 | 1.633 | 1.05 |
| bias | supply_pct_per_v | 4.759 | 13.8 | 5.656 | 3.658 | 10.84 | 4.094 |
| bias | off_pct | 0.003951 | 0.006215 | 0.00169 | 0.001612 | 0.00269 | 0.005059 |
| bias | tc_factor | 1.005 | 0.8462 | 1.189 | 1.189 | 1.189 | 0.8462 |
| bias | itail_corr_ma | 1.839 | 0.9953 | 3.266 | 3.318 | 3.218 | 1.032 |
| bias | ivdd_corr_ma | 1.956 | 1.06 | 3.473 | 3.526 | 3.424 | 1.097 |
| bias_ramp | itail_dc_ma | 1.83 | 1.176 | 2.747 | 2.791 | 2.707 | 1.22 |
| bias_ramp | itail_end_ma | 1.83 | 1.176 | 2.747 | 2.791 | 2.707 | 1.219 |
| bias_ramp | err_pct | 0.0007103 | 0.0001701 | 0.00091 | 0.001003 | 0.0006281 | 0.06591 |
| bias_powerup | itail_dc_ma | 1.83 | 1.176 | 2.747 | 2.791 | 2.707 | 1.22 |
| bias_powerup | itail_200ns_ma | 1.828 | 1.172 | 2.744 | 2.792 | 2.706 | 1.217 |
| bias_powerup | dev_pct | 0.1064 | 0.3832 | 0.1143 | 0.03188 | 0.03078 | 0.2538 |
<!-- end of generated text -->

## 5. Rows

signoff/vco_bias.part.toml holds the rows that both configurations share; the tail's
window at the three corners is in signoff/vco.toml, its upper side at the crossings in
signoff/vco_crossings.toml.

<!-- generated by `build/venv/bin/python scripts/vco_budget.py --rows build/signoff/vco/spec build/signoff/vco_crossings/spec` from runs W1 and W2 -->
| row | limit at the three corners | W1 | limit at the crossings | W2 |
|---|---|---|---|---|
| bias_ivdd_corr | at most 2.75 mA | 1.518 (ff) to 2.595 (ss) | at most 2.75 mA | 1.06 (slow_cold) to 3.526 (fast_hot_high_supply) |
| bias_ramp_start | at most 10 % | 0.0001205 (ff) to 0.001652 (ss) | at most 10 % | 0.0001701 (slow_cold) to 0.06591 (fast_high_passives) |
| bias_powerup_settle | at most 2 % | 0.03435 (ff) to 0.1064 (tt) | at most 2 % | 0.03078 (slow_low_passives) to 0.3832 (slow_cold) |
| bias_vdd_drop | at most 5 % | 0.09219 (ff) to 0.1878 (ss) | at most 5 % | 0.07702 (fast_hot_high_supply) to 0.4132 (slow_cold) |
| bias_vddb_off | at most 1 % | 0.003645 (ss) to 0.003951 (tt) | at most 1 % | 0.001612 (fast_hot_high_supply) to 0.006215 (slow_cold) |
| bias_vddb_sensitivity | at most 45 %/V | 1.06 (tt) to 1.257 (ss) | at most 45 %/V | 1.003 (slow_cold) to 1.633 (slow_low_passives) |
| bias_supply_sensitivity | at most 15 %/V | 4.23 (ff) to 7.27 (ss) | at most 15 %/V | 3.658 (fast_hot_high_supply) to 13.8 (slow_cold) |
| bias_spread | at most 0.03 | 0.02844 (tt, sigma/mean of 10 samples) to 0.02844 (tt, sigma/mean of 10 samples) | at most 0.03 | 0.02844 (tt, sigma/mean of 10 samples) to 0.02844 (tt, sigma/mean of 10 samples) |
| bias_itail_window | at least 1.62 and at most 2.11 mA | 1.66 (ff) to 1.997 (ss) | - | - |
| bias_ivdd_most | - | - | at most 3 mA | 1.252 (slow_cold) to 2.966 (fast_hot_high_supply) |
<!-- end of generated text -->

Every row is met in both runs but bias_ivdd_corr at the crossings.

At the crossings the tail's window has only its upper side, core_current's 3 mA at nominal
devices less the diode (row bias_ivdd_most). Its least is what startup_gain asks there,
and the PTAT tail is least at -40 C (1.18 mA at slow_cold, 1.22 at fast_high_passives),
where the pairs' gm per mA and the spiral's Q are highest; the startup bench will judge
it. bias_ivdd_corr is missed at the three hot crossings with the resistors low and stays
on signoff/pending with its figures for the next issue.

## 6. Second computations and notes

- Runs: W0, W1 and W2 are `make primitives`, `make vco`, then `signoff run
  signoff/primitives.toml`, `signoff run signoff/vco.toml` and
  `signoff run signoff/vco_crossings.toml` at ef76f06, 2026-12-25, 23:30 to 23:32 UTC,
  on six cores of the session's machine; all three SIGNOFF OPEN, open only by rows of
  signoff/pending. W3 is `signoff sim signoff/vco.toml core_dfdi` on the same build,
  23:33 UTC.
- The temperature correction: `chitank/bench/restc.py` reads the body's tc1 = A + B rs,
  tc2 and tnom from the combined library and rs from the resistor corner's parameter
  file; R(T) / R(tnom) = 1 + tc1 dT + tc2 dT^2. tests/test_bench_bias.py holds it
  within 1e-4 of ngspice on a resistor with the same tc1 and tc2 written on its instance
  line, at -40, 27 and 100 C.
- The PTAT part: the sink's reference over the mirror gains against dVBE / R_B of the
  pnp and res benches on the same devices, within 6% (tests/test_bench_bias.py): the
  bias runs its pnps at 20 uA where the pnp bench puts 10 uA, and MN3 (a diode) and MN4
  (under MN4C) sit at unequal VDS.
- The tail against 16 times the sink current at the op point, within 5%: the output sits
  into the pairs and the diode at about 1.2 V, so the ratio is 15.4 to 16.0 (W1, W2).
- The supply sensitivity against the devices: at tt on the xschem netlists, the VDD terms
  100 gds(MT) / Id(MT) (3.6 %/V) and 100 gds(MN4C) gds(MN4) / gm(MN4C) / Id(MN4C)
  (0.2 %/V) against the bias bench's 4.8 %/V with both supplies moved (the rest is the
  VDDB path), within a factor 1.5; with MN4C taken out of the netlist the bench's figure
  leaves that factor (tests/test_bench_bias.py).
- Case 3: the 1 ms ramp with MPU's source moved to VSS (tests/cases/bias_startup_cut.patch)
  gives no current at -40 C (err_pct 100), so the ramp bench does catch a dead start-up
  path there. At 27 C the cut bias starts anyway, on leakage.
- F5: tests/test_op_bounds.py plants an operating point with a node at 6.9e15 V and one
  with a 14 mA tail, and cases just inside and just past each bound; the post scripts
  fail on each before printing a figure.
- Mismatch: the schematic netlist carries each device as one instance with m fingers, and
  the kit scales mismatch by the instance's mult, which xschem's LVS view does not
  write, so the row is judged on the extracted netlist, which holds one device a finger
  (2.84% in runs W1 and W2, against 3%).
