# chitank: tank datasheet — the MIM switched bank and the coverage study

The tank's coarse tuning: the cap_mim_m3_1 switched bank (`chitank/primitives/mim_bank.py`),
its figures at three corners on its extracted layout, and the coverage study of the second
review's case 4: which bank covers 2.40 to 2.48 GHz at every corner with the spiral's L
scaled by 1 - e, 1 and 1 + e (e = 5%, the plan's figure until the model states one),
adjacent codes overlapping.

## 1. The bank

One differential unit: P -- MIM (top plate on P) -- x -- nfet_01v8 switch (gate B_k, body
VSS) -- y -- MIM (top plate on N) -- N; x and y each on an xhigh_po pull-down to VSS (about
50 kOhm), so that both sit at 0 V in both states (the docstring of the generator says why,
and what it costs). Bit k is 2^k identical units. Test cells, signed off by
`signoff/primitives.toml`:

| bench | cell | unit MIM (um) | switch (per unit) |
|---|---|---|---|
| bank1 | mim_bank_b1_w10p8_l10p8_sw5_nf20_rl6p8 | 10.8 x 10.8 | 20 x 5 um / 0.15 um |
| bank3 | mim_bank_b3_w10p8_l10p8_sw5_nf20_rl6p8 | 10.8 x 10.8 | 20 x 5 um / 0.15 um |
| bank4 | mim_bank_b4_w7p9_l7p9_sw5_nf12_rl6p8 | 7.9 x 7.9 | 12 x 5 um / 0.15 um |

## 2. Figures at three corners

Run B1: `make primitives`, then `signoff run signoff/primitives.toml` on 2026-12-25 at
commit 1ab9caf, 11:37 UTC: SIGNOFF PASS. The bank benches (`chitank/bench/bank.py`, one
ngspice run per corner on the cell as Magic extracted it, parasitics "c") measure the
differential impedance between P and N at 2.44 GHz for every code: C = -1/(omega Im Z),
Q = -Im Z / Re Z. Figures as the benches printed them.

| bench | corner | least C (fF) | greatest C (fF) | C ratio | least Q over codes | code order |
|---|---|---|---|---|---|---|
| bank1 | tt | 43.28 | 125.8 | 2.906 | 69.25 | 1 |
| bank1 | ss | 47.12 | 141.9 | 3.011 | 42.26 | 1 |
| bank1 | ff | 39.02 | 110.7 | 2.838 | 101.9 | 1 |
| bank3 | tt | 301.5 | 881.0 | 2.923 | 68.96 | 1 |
| bank3 | ss | 328.4 | 993.7 | 3.025 | 42.11 | 1 |
| bank3 | ff | 271.6 | 775.9 | 2.856 | 101.1 | 1 |
| bank4 | tt | 382.0 | 1023.4 | 2.679 | 76.58 | 1 |
| bank4 | ss | 426.1 | 1160.7 | 2.724 | 46.48 | 1 |
| bank4 | ff | 346.1 | 896.2 | 2.590 | 70.12 | 1 |

Rows (the project's own, in `signoff/primitives.toml`), each at every corner:

| row | limit | worst (run B1) | status |
|---|---|---|---|
| bankN_q_min: least Q over codes | at least 40 (the spiral's Q is 7.64 by the model; a bank Q of 40 costs the tank at most about 16%) | 42.11 (bank3, ss) | met |
| bankN_c_ratio_coverage: greatest over least C | at least 2.5 (3 bits), 2.55 (4 bits): the ratio the coverage needs, section 3 | 2.590 (bank4, ff; needs 2.55), 2.838 (bank1, ff; needs 2.5) | met |
| bankN_code_order: C rises with the code | 1 | 1 | met |
| bankN_c_ratio: greatest over least C | at least 4 (the first study's placeholder, an off C of at most 0.25 of the on C) | 2.590 (bank4, ff) | **unmet, out of reach**: stretch row, printed; on the pending list |

Out of reach: three recorded sizings, each a whole sign-off run
(`signoff/records/bank_sizing_attempt_1.md` to `_3.md`): the study's 12 and 8 fingers
(c_ratio 3.87 to 4.10 but q_min 25.3 at ss), 10 and 4 fingers (c_ratio met, q_min 15.5 to
21.1 at ss), 20 and 12 fingers (q_min met, c_ratio 2.59 to 3.03). (ratio - 1) Q_on is the
switch's 1/(omega Ron Cs), 60 to 78 on these cells; the two rows together ask 120. About
17 fF of the unit's x-to-y capacitance is the switch's drain and source metal1 columns side
by side (Magic's extraction of bank1: x0 to y0 17.4 fF). A scratch run with the nfet_01v8_lvt
switch (20 fingers) moved it little: q_min 43.6 at ss, c_ratio 2.93 at ff.

Not in these figures: the wiring's resistance (parasitics "c"; signoff's "rc" extraction of
the bank gave unphysical resistor networks in a trial, so it was not used), and Magic adds
about 4% to each MIM (a metal4 over metal3 coupling beside the device: 34.3 fF beside the
812 fF of a 20 x 20 um MIM in a one-off extraction of that cell on 2026-12-25).

## 3. Coverage study

Run T1: `build/venv/bin/python scripts/coverage_study.py build/signoff/primitives/spec/bank1`
at commit 0dd2a34 on run B1's bank1 logs, 2026-12-25 (the script is unchanged since 1ab9caf but for printing the ratio the coverage needs for both bit counts). The bank is the measured bank1 unit
scaled (MIM area and switch width together) in 2^bits - 1 copies, plus a fixed MIM pad.

Inputs:

| input | value | kind |
|---|---|---|
| spiral | spiral_octagon_n3_w15_s2_d250_pgs: Ls 2.702 nH (Greenhouse, A to B), Q 7.64 at 2.44 GHz | model (`chitank/inductor`, shielded mode, coverage 0.7348 as the shield check measured the 250 um shield in run M2) |
| spiral's shunt, differential | a quarter of its capacitance to ground, plus Cs: 134.2 fF at tt, from the model at each capacitance corner | model |
| L | Ls x (0.95, 1, 1.05) | plan, e = 5% |
| unit, differential C on / off | tt 125.8 / 43.28, ss 141.9 / 47.12, ff 110.7 / 39.02 fF | measured (run B1, bank1) |
| MIM capacitance per area | 1.78, 2.0, 2.23 fF/um2 (cap low, nom, high) | kit (sw_cap_mim_ca), scales the pad |
| devices (both pairs, the tail's drains), differential | 75 fF at tt, x1.15 at ss, x0.85 at ff | stated assumption until the core is sized |
| loads | 25 fF (50 fF on each output, the benches' load) | plan |
| routing | 20 fF | stated assumption |
| varactor pair over VTUNE, differential | 150 to 300 fF at tt, x1.10 at ss, x0.90 at ff | stated assumption until the varactor is built |

Result, as T1 printed it:

```
spiral spiral_octagon_n3_w15_s2_d250_pgs: Ls 2.702 nH (Greenhouse, A to B), Q 7.64 at 2.44 GHz, SRF 6.82 GHz; differential shunt 134.2 fF; C for 2.44 GHz 1575 fF
MIM ca (fF/um2): low 1.78, nom 2, high 2.23
measured unit (bank1), differential C on / off (fF): tt 125.8 / 43.28 (ratio 2.91), ss 141.9 / 47.12 (ratio 3.01), ff 110.7 / 39.02 (ratio 2.84)

bits 3: best unit scale 1.10 (unit on C 138.3 fF at tt), fixed MIM pad 480 fF, least margin or overlap over all cases 38.5 MHz (covers); ratio the coverage needs: 2.5
bits 4: best unit scale 0.55 (unit on C 69.17 fF at tt), fixed MIM pad 460 fF, least margin or overlap over all cases 65.1 MHz (covers); ratio the coverage needs: 2.55

```

## chosen: 3 bits, unit scale 1.10, pad 480 fF; ratio the coverage needs: 2.5

| corner | L (nH) | code | band low (GHz) | band high (GHz) | overlap with next code (MHz) |
|---|---|---|---|---|---|
| tt | 2.567 | 0 | 2.6863 | 2.8470 | 60.2 |
| tt | 2.567 | 1 | 2.6014 | 2.7464 | 54.5 |
| tt | 2.567 | 2 | 2.5240 | 2.6559 | 49.7 |
| tt | 2.567 | 3 | 2.4532 | 2.5737 | 45.6 |
| tt | 2.567 | 4 | 2.3880 | 2.4988 | 42.0 |
| tt | 2.567 | 5 | 2.3277 | 2.4300 | 38.8 |
| tt | 2.567 | 6 | 2.2718 | 2.3666 | 36.0 |
| tt | 2.567 | 7 | 2.2198 | 2.3079 | - |
| tt | 2.702 | 0 | 2.6183 | 2.7749 | 58.6 |
| tt | 2.702 | 1 | 2.5355 | 2.6769 | 53.1 |
| tt | 2.702 | 2 | 2.4601 | 2.5886 | 48.5 |
| tt | 2.702 | 3 | 2.3911 | 2.5086 | 44.4 |
| tt | 2.702 | 4 | 2.3275 | 2.4355 | 40.9 |
| tt | 2.702 | 5 | 2.2688 | 2.3684 | 37.8 |
| tt | 2.702 | 6 | 2.2143 | 2.3066 | 35.1 |
| tt | 2.702 | 7 | 2.1636 | 2.2494 | - |
| tt | 2.837 | 0 | 2.5552 | 2.7080 | 57.2 |
| tt | 2.837 | 1 | 2.4744 | 2.6124 | 51.9 |
| tt | 2.837 | 2 | 2.4008 | 2.5263 | 47.3 |
| tt | 2.837 | 3 | 2.3334 | 2.4481 | 43.3 |
| tt | 2.837 | 4 | 2.2714 | 2.3768 | 39.9 |
| tt | 2.837 | 5 | 2.2141 | 2.3114 | 36.9 |
| tt | 2.837 | 6 | 2.1609 | 2.2511 | 34.3 |
| tt | 2.837 | 7 | 2.1114 | 2.1952 | - |
| ss | 2.567 | 0 | 2.5316 | 2.6792 | 51.5 |
| ss | 2.567 | 1 | 2.4500 | 2.5831 | 46.6 |
| ss | 2.567 | 2 | 2.3759 | 2.4966 | 42.4 |
| ss | 2.567 | 3 | 2.3081 | 2.4183 | 38.8 |
| ss | 2.567 | 4 | 2.2458 | 2.3469 | 35.7 |
| ss | 2.567 | 5 | 2.1883 | 2.2815 | 33.0 |
| ss | 2.567 | 6 | 2.1349 | 2.2213 | 30.6 |
| ss | 2.567 | 7 | 2.0853 | 2.1656 | - |
| ss | 2.702 | 0 | 2.4675 | 2.6114 | 50.2 |
| ss | 2.702 | 1 | 2.3880 | 2.5177 | 45.4 |
| ss | 2.702 | 2 | 2.3157 | 2.4334 | 41.3 |
| ss | 2.702 | 3 | 2.2496 | 2.3571 | 37.8 |
| ss | 2.702 | 4 | 2.1889 | 2.2875 | 34.8 |
| ss | 2.702 | 5 | 2.1328 | 2.2237 | 32.2 |
| ss | 2.702 | 6 | 2.0809 | 2.1650 | 29.8 |
| ss | 2.702 | 7 | 2.0325 | 2.1107 | - |
| ss | 2.837 | 0 | 2.4080 | 2.5485 | 49.0 |
| ss | 2.837 | 1 | 2.3305 | 2.4570 | 44.3 |
| ss | 2.837 | 2 | 2.2599 | 2.3748 | 40.3 |
| ss | 2.837 | 3 | 2.1954 | 2.3003 | 36.9 |
| ss | 2.837 | 4 | 2.1362 | 2.2324 | 34.0 |
| ss | 2.837 | 5 | 2.0814 | 2.1701 | 31.4 |
| ss | 2.837 | 6 | 2.0307 | 2.1128 | 29.1 |
| ss | 2.837 | 7 | 1.9836 | 2.0599 | - |
| ff | 2.567 | 0 | 2.8473 | 3.0196 | 68.0 |
| ff | 2.567 | 1 | 2.7592 | 2.9152 | 61.7 |
| ff | 2.567 | 2 | 2.6789 | 2.8210 | 56.4 |
| ff | 2.567 | 3 | 2.6052 | 2.7353 | 51.8 |
| ff | 2.567 | 4 | 2.5373 | 2.6570 | 47.7 |
| ff | 2.567 | 5 | 2.4744 | 2.5850 | 44.2 |
| ff | 2.567 | 6 | 2.4160 | 2.5186 | 41.1 |
| ff | 2.567 | 7 | 2.3615 | 2.4571 | - |
| ff | 2.702 | 0 | 2.7752 | 2.9432 | 66.2 |
| ff | 2.702 | 1 | 2.6894 | 2.8414 | 60.2 |
| ff | 2.702 | 2 | 2.6111 | 2.7495 | 55.0 |
| ff | 2.702 | 3 | 2.5392 | 2.6660 | 50.5 |
| ff | 2.702 | 4 | 2.4730 | 2.5897 | 46.5 |
| ff | 2.702 | 5 | 2.4117 | 2.5196 | 43.1 |
| ff | 2.702 | 6 | 2.3548 | 2.4548 | 40.1 |
| ff | 2.702 | 7 | 2.3017 | 2.3948 | - |
| ff | 2.837 | 0 | 2.7083 | 2.8723 | 64.7 |
| ff | 2.837 | 1 | 2.6246 | 2.7730 | 58.7 |
| ff | 2.837 | 2 | 2.5482 | 2.6833 | 53.6 |
| ff | 2.837 | 3 | 2.4780 | 2.6018 | 49.2 |
| ff | 2.837 | 4 | 2.4134 | 2.5273 | 45.4 |
| ff | 2.837 | 5 | 2.3536 | 2.4588 | 42.1 |
| ff | 2.837 | 6 | 2.2980 | 2.3957 | 39.1 |
| ff | 2.837 | 7 | 2.2462 | 2.3371 | - |

| corner | L (nH) | covered | least overlap (MHz) | margin below 2.40 (MHz) | margin above 2.48 (MHz) | fmax/fmin |
|---|---|---|---|---|---|---|
| tt | 2.567 | yes | 38.8 | 180.2 | 367.0 | 1.2825 |
| tt | 2.702 | yes | 40.9 | 236.4 | 294.9 | 1.2825 |
| tt | 2.837 | yes | 43.3 | 288.6 | 228.0 | 1.2825 |
| ss | 2.567 | yes | 38.8 | 314.7 | 199.2 | 1.2848 |
| ss | 2.702 | yes | 41.3 | 367.5 | 131.4 | 1.2848 |
| ss | 2.837 | yes | 44.3 | 416.4 | 68.5 | 1.2848 |
| ff | 2.567 | yes | 41.1 | 38.5 | 539.6 | 1.2787 |
| ff | 2.702 | yes | 40.1 | 98.3 | 463.2 | 1.2787 |
| ff | 2.837 | yes | 42.1 | 153.8 | 392.3 | 1.2787 |

fmax/fmin is at least 1.2787 in every case, above the 1.177 that the second review's case 4
asks. The 3-bit bank is chosen; the 4-bit one covers too, with a 65.1 MHz least margin.

## 4. Open points

- The varactor's range and the devices' capacitance are stated assumptions (section 3);
  the study is rerun when the varactor and the pairs are built (issue 9). They are built
  now, and their extracted figures (*devices datasheet*, run D1, tt) are far from the
  assumptions: the two pairs' c_diff add to 531.6 fF (220.4 + 311.2) against the 75 fF
  assumed for both pairs and the tail's drains, and the varactor pair spans 242.0 to
  420.3 fF (c_range 178.3 fF) against 150 to 300 fF. The fixed capacitance rises by some
  550 fF, more than the 480 fF pad that the study chose, so the 3-bit bank with this
  spiral no longer reaches the top of the band at ff with L x 1.05 unless the pad goes
  and the spiral or the pairs shrink. The study is not rerun here (signoff/pending,
  row chitank:primitive:mim_bank): the VCO's issue reruns it with these figures and
  sizes the tank from it.
- The ratio the coverage needs comes from this study's bank and pad; a change of the
  spiral, the varactor or the fixed capacitance changes it, and the rows follow the study.
- The 4-bit bank's measured ratio, 2.590 at ff, is 1.6% above the 2.55 its coverage needs.
