# chitank: devices datasheet — pairs, gm/Id, varactor, tail mirror, bias devices

The VCO's active devices and its fine tuning as primitives, their figures at three corners
on their extracted layouts: the inputs of the VCO's per-corner budget table (design review
R12). Generators: `chitank/primitives/pair.py`, `varactor.py`, `mirror.py`; benches:
`chitank/bench/pair.py`, `gmid.py`, `varactor.py`, `mirror.py`; rows: `signoff/primitives.toml`.

Corners (the specification's, `signoff/primitives.limits.toml`): tt 1.8 V 27 C; ss 1.62 V
100 C, res and cap high; ff 1.98 V -40 C, res and cap low.

## 1. The tank budget and the choice of devices

Start-up: a loop gain of 3 on the tank's Rp of 270 ohm differential asks (gm_n + gm_p) / 2
>= 3 / Rp = 11.1 mS of the two cross-coupled pairs together at 1.5 mA a side (tail 3 mA),
at every corner. Each pair's differential conductance between OUTP and OUTN is about
-gm / 2 (less its gds / 2), so the rows ask g_diff(NMOS pair) + g_diff(PMOS pair) <= -11.1 mS.

The first sizing split it evenly, -5.56 mS a pair, with standard-Vt devices of L 0.15 um
(12 nfet and 56 pfet fingers of 5 um). It met the conductance but the pair bench gave the
PMOS tail 0.10 V at tt and -0.02 V at ss (headroom_v: VDD less the PMOS pair's common
source with the outputs at the core's common mode, one VGS of the NMOS side): no mirror
works there. The budget is therefore re-split and the devices changed:

| item | first sizing | now | why |
|---|---|---|---|
| NMOS pair | nfet_01v8, 12 x 5 um / 0.15 um a side | nfet_01v8_lvt, 32 x 5 um / 0.15 um a side | lower common mode: one VGS at 9.4 uA/um is 0.675 V at ss against 0.766 V (gm/Id tables below) |
| PMOS pair | pfet_01v8, 56 x 5 um / 0.15 um a side | pfet_01v8_lvt, 40 x 5 um / 0.35 um a side (0.35 um: the kit's least L of this device, rule poly.1b) | lower VSG: 0.615 V at 7.5 uA/um at ss against 0.831 V of the standard device at L 0.15 um |
| NMOS pair's share of -11.1 mS | 1/2: g_diff <= -5.56 mS | 3/4: g_diff <= -8.33 mS | the lvt nfet gives some 3 times the gm/Id of the lvt pfet at these currents (16.3 against 6.1 per volt at tt) |
| PMOS pair's share | 1/2: g_diff <= -5.56 mS | 1/4: g_diff <= -2.78 mS | the rest; the sum -11.1 mS is held |
| tail headroom | no row | headroom_v >= 0.25 V at every corner | the tail mirror's output VSD (section 5) |
| gm/Id rows | 7.41 per volt at each pair's Id/W | nfet_lvt >= 11.1, pfet_lvt >= 3.70 per volt | 2 x the share over 1.5 mA |

The PMOS pair's row is eased from -5.56 to -2.78 mS by this re-split, the NMOS pair's
tightened from -5.56 to -8.33 mS; the two rows together still ask the budget's -11.1 mS.

The varactor pair sits at the core's common mode (plan, section 2): its bench holds P and
N at one VGS of a replica of the NMOS side at 1.5 mA (0.665 V at tt, 0.681 V at ss,
0.648 V at ff), where the first benches held 0.9 V. At that common mode the 270 gates of
sizing attempt 3 gave c_range 134.1 fF at ss (signoff sim, bench varactor, 2026-12-25),
under the row's 135 fF, so the cell has 290 gates.

## 2. Runs

- Run D1: `make primitives`, then `signoff run signoff/primitives.toml` at commit a1674ab,
  2026-12-25, 12:42 to 12:43 UTC: SIGNOFF OPEN, open only by the tool row
  primitives:drc:varactor_*/licon.16 (signoff/pending); every row of this page met but the
  stretch row varactor_q_min.
- Run D1s: `signoff sim signoff/primitives.toml gmidstd` right after D1 at the same commit
  (the standard-Vt devices, for comparison; no row reads this bench, so `signoff run`
  leaves it out).

The tables of section 3 are printed by
`build/venv/bin/python scripts/devices_tables.py build/signoff/primitives/spec build/signoff/primitives.sim.gmidstd/spec`
from the figures that the benches printed in runs D1 and D1s (generated text, pasted
whole; the script is committed with this page).

## 3. Figures at three corners (runs D1 and D1s)

Pairs (`pairn` on pair_nfet_lvt_w5_l0p15_nf32_d1_abba, `pairp` on
pair_pfet_lvt_w5_l0p35_nf40_d1_abba): on the extracted pair, 1.5 mA a side, the outputs
held at the core's common mode, the differential admittance between OUTP and OUTN at
2.44 GHz (g_diff_ms, c_diff_ff) and one side's gm, gds and Id from the operating point.

gm/Id (`gmid`, `gmidstd`): one 5 um finger of the kit's device at |VDS| = VDD / 2, gm/Id
and |VGS| against Id/W (the full sweeps are in each corner's folder, gmid_<type>.txt).
The pairs run at 9.375 uA/um (NMOS: 1.5 mA over 32 x 5 um) and 7.5 uA/um (PMOS: 1.5 mA
over 40 x 5 um).

Varactor (`varactor` on varactor_w1_l0p18_nf290): on the extracted pair, P and N at the
common mode vcm_v, VTUNE from 0 to VDD in 19 points, C and Q of the differential
impedance between P and N at 2.44 GHz.

Mirror (`mirror` on mirror_pfet_r4_w25_l1p5_nf48_d1): 0.75 mA into IN, OUT held at VSD
0.25 V (the least tail headroom, pairp at ss, with a margin of 19 mV); ratio I(OUT) /
I(IN), ratio_matched with OUT at the diode's VSD, vsd_95_v the least VSD at which I(OUT)
holds 95% of its matched value; ten fixed-seed mismatch samples at tt.

<!-- generated by scripts/devices_tables.py from runs D1 and D1s -->
### Pairs

| bench | figure | tt | ss | ff | unit |
|---|---|---|---|---|---|
| pairn | g_diff_ms | -11.29 | -9.683 | -12.95 | mS |
| pairn | c_diff_ff | 220.4 | 220.2 | 221.2 | fF |
| pairn | gm_ms | 24.31 | 20.64 | 28.19 | mS |
| pairn | gds_ms | 1.442 | 1.072 | 1.92 | mS |
| pairn | id_ma | 1.5 | 1.5 | 1.5 | mA |
| pairp | g_diff_ms | -4.293 | -3.708 | -5.049 | mS |
| pairp | c_diff_ff | 311.2 | 320.4 | 300.4 | fF |
| pairp | gm_ms | 9.544 | 8.25 | 11.23 | mS |
| pairp | gds_ms | 0.8181 | 0.7223 | 0.9482 | mS |
| pairp | id_ma | 1.5 | 1.5 | 1.5 | mA |
| pairp | headroom_v | 0.4492 | 0.2688 | 0.6428 | V |

### gm/Id, nfet_01v8_lvt, L 0.15 um (bench gmid)

| Id/W (uA/um) | gm/Id tt (1/V) | gm/Id ss (1/V) | gm/Id ff (1/V) | VGS tt (V) | VGS ss (V) | VGS ff (V) |
|---|---|---|---|---|---|---|
| 1 | 21.8 | 17.9 | 26.2 | 0.537 | 0.537 | 0.528 |
| 3 | 20.1 | 16.7 | 23.7 | 0.589 | 0.600 | 0.572 |
| 7.5 | 17.2 | 14.5 | 20.1 | 0.638 | 0.659 | 0.614 |
| 9.375 | 16.3 | 13.8 | 19 | 0.652 | 0.675 | 0.626 |
| 10 | 16 | 13.6 | 18.6 | 0.656 | 0.679 | 0.629 |
| 30 | 10.4 | 8.9 | 12.2 | 0.741 | 0.779 | 0.703 |

### gm/Id, pfet_01v8_lvt, L 0.35 um (bench gmid)

| Id/W (uA/um) | gm/Id tt (1/V) | gm/Id ss (1/V) | gm/Id ff (1/V) | VGS tt (V) | VGS ss (V) | VGS ff (V) |
|---|---|---|---|---|---|---|
| 1 | 12.1 | 10.9 | 14.1 | 0.371 | 0.354 | 0.383 |
| 3 | 8.74 | 7.8 | 10.2 | 0.477 | 0.473 | 0.475 |
| 7.5 | 6.07 | 5.39 | 6.95 | 0.604 | 0.615 | 0.585 |
| 9.375 | 5.51 | 4.88 | 6.3 | 0.644 | 0.660 | 0.619 |
| 10 | 5.36 | 4.74 | 6.12 | 0.656 | 0.673 | 0.630 |
| 30 | 3.26 | 2.8 | 3.74 | 0.926 | 0.981 | 0.867 |

### gm/Id, pfet_01v8_lvt, L 0.5 um (bench gmid)

| Id/W (uA/um) | gm/Id tt (1/V) | gm/Id ss (1/V) | gm/Id ff (1/V) | VGS tt (V) | VGS ss (V) | VGS ff (V) |
|---|---|---|---|---|---|---|
| 1 | 11.1 | 9.99 | 12.9 | 0.503 | 0.473 | 0.526 |
| 3 | 7.73 | 6.87 | 8.93 | 0.621 | 0.606 | 0.629 |
| 7.5 | 5.36 | 4.71 | 6.18 | 0.766 | 0.769 | 0.754 |
| 9.375 | 4.89 | 4.27 | 5.64 | 0.810 | 0.819 | 0.792 |
| 10 | 4.76 | 4.15 | 5.5 | 0.823 | 0.835 | 0.804 |
| 30 | 2.92 | 2.43 | 3.48 | 1.124 | 1.186 | 1.062 |

### gm/Id, nfet_01v8, L 0.15 um (bench gmidstd)

| Id/W (uA/um) | gm/Id tt (1/V) | gm/Id ss (1/V) | gm/Id ff (1/V) | VGS tt (V) | VGS ss (V) | VGS ff (V) |
|---|---|---|---|---|---|---|
| 1 | 20.2 | 16.5 | 26.7 | 0.622 | 0.615 | 0.607 |
| 3 | 17.9 | 15.1 | 23.8 | 0.680 | 0.684 | 0.650 |
| 7.5 | 15.3 | 13.4 | 20.2 | 0.735 | 0.748 | 0.692 |
| 9.375 | 14.5 | 12.8 | 19.1 | 0.750 | 0.766 | 0.704 |
| 10 | 14.3 | 12.6 | 18.8 | 0.755 | 0.771 | 0.707 |
| 30 | 9.73 | 8.67 | 12.7 | 0.848 | 0.876 | 0.779 |

### gm/Id, pfet_01v8, L 0.15 um (bench gmidstd)

| Id/W (uA/um) | gm/Id tt (1/V) | gm/Id ss (1/V) | gm/Id ff (1/V) | VGS tt (V) | VGS ss (V) | VGS ff (V) |
|---|---|---|---|---|---|---|
| 1 | 14.5 | 12.1 | 17.9 | 0.706 | 0.627 | 0.756 |
| 3 | 11.8 | 10.1 | 14 | 0.790 | 0.726 | 0.826 |
| 7.5 | 8.72 | 7.62 | 9.97 | 0.881 | 0.831 | 0.904 |
| 9.375 | 7.95 | 6.98 | 9.04 | 0.908 | 0.862 | 0.928 |
| 10 | 7.74 | 6.8 | 8.78 | 0.917 | 0.872 | 0.936 |
| 30 | 4.49 | 3.98 | 5.03 | 1.110 | 1.089 | 1.108 |

### gm/Id, pfet_01v8, L 0.35 um (bench gmidstd)

| Id/W (uA/um) | gm/Id tt (1/V) | gm/Id ss (1/V) | gm/Id ff (1/V) | VGS tt (V) | VGS ss (V) | VGS ff (V) |
|---|---|---|---|---|---|---|
| 1 | 14 | 11.9 | 16.9 | 1.010 | 0.898 | 1.110 |
| 3 | 10.1 | 8.84 | 11.9 | 1.102 | 1.005 | 1.188 |
| 7.5 | 6.81 | 6 | 7.83 | 1.213 | 1.131 | 1.284 |
| 9.375 | 6.09 | 5.37 | 6.99 | 1.248 | 1.171 | 1.315 |
| 10 | 5.89 | 5.2 | 6.76 | 1.259 | 1.184 | 1.324 |
| 30 | 3.16 | 2.74 | 3.67 | 1.521 | 1.482 | 1.552 |

### Varactor

| figure | tt | ss | ff |
|---|---|---|---|
| vcm_v | 0.6652 | 0.6813 | 0.6484 |
| c_min_ff | 242 | 228.1 | 256.8 |
| c_max_ff | 420.3 | 372.1 | 470.5 |
| c_range_ff | 178.3 | 144 | 213.7 |
| c_ratio | 1.737 | 1.631 | 1.832 |
| q_min | 18.43 | 14.5 | 24.22 |

VTUNE is stepped from 0 to each corner's VDD in the same number of points; the first column is tt's VTUNE (V), point k of ss and ff lies at k / (points - 1) of their VDD.

| VTUNE at tt (V) | C tt (fF) | C ss (fF) | C ff (fF) | Q tt | Q ss | Q ff |
|---|---|---|---|---|---|---|
| 0.000 | 420.3 | 372.1 | 470.5 | 30.9 | 20.5 | 52.0 |
| 0.100 | 414.0 | 362.5 | 466.7 | 25.7 | 17.5 | 42.3 |
| 0.200 | 400.3 | 344.5 | 457.0 | 21.3 | 15.2 | 33.8 |
| 0.300 | 373.5 | 314.3 | 435.0 | 18.4 | 14.5 | 27.4 |
| 0.400 | 327.9 | 275.4 | 390.8 | 18.6 | 17.6 | 24.2 |
| 0.500 | 279.5 | 247.4 | 324.6 | 28.7 | 40.8 | 29.8 |
| 0.600 | 254.8 | 235.3 | 279.1 | 105.6 | 104.5 | 99.3 |
| 0.700 | 246.3 | 230.9 | 263.5 | 192.6 | 140.0 | 295.3 |
| 0.800 | 243.6 | 229.2 | 258.9 | 213.7 | 147.6 | 364.9 |
| 0.900 | 242.6 | 228.6 | 257.5 | 217.2 | 149.2 | 374.5 |
| 1.000 | 242.2 | 228.3 | 257.1 | 218.0 | 149.7 | 376.3 |
| 1.100 | 242.1 | 228.2 | 256.9 | 218.3 | 149.8 | 376.8 |
| 1.200 | 242.0 | 228.2 | 256.8 | 218.4 | 149.9 | 376.9 |
| 1.300 | 242.0 | 228.1 | 256.8 | 218.4 | 149.9 | 377.0 |
| 1.400 | 242.0 | 228.1 | 256.8 | 218.4 | 149.9 | 377.0 |
| 1.500 | 242.0 | 228.1 | 256.8 | 218.4 | 149.9 | 377.0 |
| 1.600 | 242.0 | 228.1 | 256.8 | 218.4 | 149.9 | 377.0 |
| 1.700 | 242.0 | 228.1 | 256.8 | 218.4 | 150.0 | 377.0 |
| 1.800 | 242.0 | 228.1 | 256.8 | 218.4 | 150.0 | 377.0 |

### Mirror

| figure | tt | ss | ff |
|---|---|---|---|
| ratio | 3.873 | 3.864 | 3.875 |
| iout_ma | 2.905 | 2.898 | 2.906 |
| iin_ma | 0.75 | 0.75 | 0.75 |
| vsd_in_v | 1.179 | 1.088 | 1.259 |
| vsd_out_v | 0.25 | 0.25 | 0.25 |
| ratio_matched | 4 | 4 | 4 |
| w_ratio | 4 | 4 | 4 |
| vsd_95_v | 0.19 | 0.21 | 0.18 |

| tt mismatch sample | ratio |
|---|---|
| 1 | 3.87005 |
| 2 | 3.87471 |
| 3 | 3.87784 |
| 4 | 3.87379 |
| 5 | 3.87444 |
| 6 | 3.88399 |
| 7 | 3.86532 |
| 8 | 3.86984 |
| 9 | 3.87213 |
| 10 | 3.87657 |
| mean | 3.87387 |
| sigma (n - 1) | 0.00509 |
| sigma / mean | 0.00131 |
| least | 3.86532 |
| greatest | 3.88399 |
<!-- end of generated text -->

## 4. Rows (signoff/primitives.toml), run D1

| row | limit | worst | where | status |
|---|---|---|---|---|
| pairn_g_diff | at most -8.33 mS | -9.68 mS | ss | met |
| pairp_g_diff | at most -2.78 mS | -3.71 mS | ss | met |
| pairp_headroom | at least 0.25 V | 0.269 V | ss | met |
| gmid_n_at_pair | at least 11.1 1/V | 13.8 1/V | ss | met |
| gmid_p_at_pair | at least 3.70 1/V | 5.39 1/V | ss | met |
| varactor_c_range | at least 135 fF | 144.0 fF | ss | met |
| varactor_q_min (stretch) | at least 40 | 14.5 | ss | missed: out of reach in three recorded sizings (signoff/pending, chitank:primitive:varactor) |
| mirror_ratio | 3.8 to 4.2 | 3.864 | ss | met |
| mirror_ratio_spread | sigma/mean at most 0.0166 | 0.00131 | tt, 10 samples | met |

## 5. Notes and second computations

- The pairs' g_diff against -gm / 2 and (gds - gm) / 2 from the op point's gm and gds, an
  ngspice op of the kit's devices written in the test, and the capacitance: tests/test_bench_pair.py.
  The PMOS pair's -gm / 2 reads 11% more negative than g_diff (its gds is 8.6% of gm at
  L 0.35 um): a listed xfail there; g_diff follows (gds - gm) / 2.
- The varactor's C at VTUNE = VDD and at VTUNE = 0 against the kit's model text
  (sky130_fd_pr__cap_var_lvt's expressions with the tt corner's parameters, evaluated by the test), on
  the schematic netlist with P and N at 0.9 V: 180.7 fF at VDD, 363.1 fF at 0 V, both
  within 2% of the bench (tests/test_bench_varactor.py). The extracted cell reads 242.0 fF
  at VDD and 420.3 fF at 0 V at tt (run D1, P and N at 0.665 V), where the schematic at
  the same common mode gives 180.7 and 359.1 fF (a one-off run of the bench's run() on the
  schematic netlist with the tt models, 2026-12-25): the extraction adds some 61 fF
  differential at both ends, its wiring's capacitance, which lowers c_ratio from 1.99 on
  the schematic to 1.74 and leaves c_range (178.4 against 178.3 fF) as it is; the tank's
  fixed capacitance must count it.
- The varactor's common mode vcm_v against a hand-written ngspice op of the replica:
  within 1 mV (tests/test_bench_varactor.py).
- The mirror's ratio at matched VSD against the drawn W ratio 4: within 2%
  (tests/test_bench_mirror.py; run D1 gives 4.00 at every corner), and the ratio at
  VSD 0.25 V against a second hand-written ngspice run of the kit's devices.
- The S plate of the mirror: the first draw's 0.5 um metal1 S bus would drop 40 mV along
  the 431 um row, a third of the outer outputs' current; the metal2 plate over the row
  drops 0.81 mV (tests/test_mirror.py, I R / 2 from the plate's squares). signoff extracts no wire resistance, so
  run D1's ratio holds neither.
- The tail headroom at ss, 0.269 V, leaves the mirror 19 mV over the bench's 0.25 V; the
  mirror's vsd_95_v is 0.21 V at ss.

## 6. The bias's devices (issue 10)

Cell bias_devices_rw0p69_2p85_l7p925_3p775_s2_pnp_w3p4_l3p4_1to8
(`chitank/primitives/bias_devices.py`): R_A, sky130_fd_pr__res_xhigh_po 0.69 um wide, two
segments of 7.925 um (VBE/R, about 50 kohm); R_B, 2.85 um wide, two segments of 3.775 um
(dVBE/R, about 5.5 kohm at 10 uA); the 1:8 pnp_05v5 group, emitters 3.4 x 3.4 um, in
common centroid. Benches `res` (each R with 0.1 V across it) and `pnp` (10 uA into E1 and
10 uA into the 8, B and C at 0 V; dVBE against (k T / q) ln 8 at the corner's temperature)
on the cell as extracted.

Run G2: `make primitives`, then `signoff run signoff/primitives.toml` on the tree of commit
0353bb1, 2026-12-25, 13:15 UTC: SIGNOFF OPEN, open only by the tool row
primitives:drc:varactor_*/licon.16; both faults (shield_slots_filled, guard_ring_deleted)
caught. Table printed by `build/venv/bin/python scripts/devices_tables.py --bias
build/signoff/primitives/spec` from run G2's bench outputs:

<!-- generated by scripts/devices_tables.py --bias from run G2 -->
| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| r_a_kohm | kohm | 49.99 | 57.44 | 42.49 |
| r_b_kohm | kohm | 5.498 | 6.298 | 4.674 |
| vbe1_v | V | 0.7403 | 0.6163 | 0.8473 |
| vbe8_v | V | 0.6854 | 0.5479 | 0.8048 |
| dvbe_mv | mV | 54.88 | 68.45 | 42.52 |
| dvbe_ideal_mv | mV | 53.78 | 66.87 | 41.78 |
| dvbe_err_pct | % | 2.029 | 2.365 | 1.777 |
| temp_c | C | 27 | 100 | -40 |
<!-- end of generated text -->

| row | limit | worst | where | status |
|---|---|---|---|---|
| pnp_dvbe | -3 to 3 % | 2.365 % | ss | met |
| res_a_window | 42 to 58 kohm | 57.44 (ss), 42.49 (ff) | ss, ff | met |
| res_b_window | 4.62 to 6.38 kohm | 6.298 (ss), 4.674 (ff) | ss, ff | met |
| res_a_typical | 49 to 51 kohm, tt | 49.99 | tt | met |
| res_b_typical | 5.39 to 5.61 kohm, tt | 5.498 | tt | met |

Second computations: R_A and R_B against the kit's sheet and end resistance in closed form
within 2% (tests/test_bench_res.py); dVBE against (k T / q) ln 8 within 3% at -40, 27 and
125 C, and the VBEs against a hand-written deck (tests/test_bench_pnp.py).

Notes:

- The reference that these devices make, VBE1 / R_A + dVBE / R_B, computed from the table:
  14.81 + 9.98 = 24.8 uA at tt, 10.73 + 10.87 = 21.6 uA at ss (-13%), 19.94 + 9.10 =
  29.0 uA at ff (+17%). The sum is meant flat over temperature (design review R12); over
  process it moves with R, whose sheet resistance the kit spreads by 15% at its resistor
  corners, and neither term cancels that. The VCO's bias carries it in its budget
  (*VCO design notes*, section 2), where the bias is dVBE / R_B alone.
- The combined library that signoff loads puts res_xhigh_po's tc1 and tc2 only on
  `.model resbody`, and ngspice-45 ignores a model's tc1 and tc2 once r depends on node
  voltages: R_A reads 49.99 kohm at 27 C and 49.96 kohm at 100 C where those
  coefficients ask some 18% less (tests/test_bench_res.py, a listed xfail). The kit's
  ngspice library writes them on the instance line, where ngspice applies them (the
  study deck designs/review/t3_res_tc.sp), with another tc1 (-1.47e-3 against about
  -2.47e-3).
  Every corner of run G2 therefore holds R at its process value alone, and the
  reference's temperature behaviour above is not what silicon would show.

