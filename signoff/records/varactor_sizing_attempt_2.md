# Varactor pair sizing, attempt 2 of 3 (issue 9)

Run: `signoff run signoff/primitives.toml` (whole) at commit 0d1e746, started
2026-12-25T11:54:50Z, 21.0 s wall; `make primitives` before it. The working tree held, besides
that commit, the pair helper's uncommitted benches and rows in signoff/primitives.toml
(pairn, pairp, gmid), which this record does not judge. Figures as the varactor bench
printed them (chitank/bench/varactor.py on the pair as extracted, parasitics "c": P and N
at 0.9 V, VTUNE from 0 to the corner's VDD in 19 points, the differential impedance
between P and N at 2.44 GHz).

Sizes: W 2 um, L 0.18 um, 140 gates a side.

Why this size: c_range first: attempt 1 missed c_range at ss (125.5 fF); by the kit's model a gate of W 2 um spans 2.02 fF a side at ss (3.58 to 1.56 fF), against 1.05 fF for W 1 um, so 140 gates give some 141 fF differential at ss in less area than W 1 um would; the model gives such a gate a lower least Q (13.0 against 14.8 at tt, one device alone).

| bench | cell |
|---|---|
| varactor | varactor_w2_l0p18_nf140 |

| corner | c_min (fF) | c_max (fF) | c_range (fF) | c_ratio | q_min |
|---|---|---|---|---|---|
| tt | 150.0 | 320.0 | 170.0 | 2.134 | 14.9 |
| ss | 140.3 | 281.6 | 141.3 | 2.007 | 11.9 |
| ff | 160.3 | 360.5 | 200.2 | 2.249 | 20.3 |

C and Q at each VTUNE point (differential, between P and N):

| k | VTUNE tt (V) | C tt (fF) | Q tt | VTUNE ss (V) | C ss (fF) | Q ss | VTUNE ff (V) | C ff (fF) | Q ff |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 320.0 | 33.5 | 0 | 281.6 | 22.4 | 0 | 360.5 | 57.7 |
| 1 | 0.1 | 319.2 | 29.6 | 0.09 | 280.2 | 19.8 | 0.11 | 360.1 | 50.9 |
| 2 | 0.2 | 317.4 | 25.5 | 0.18 | 276.9 | 17.2 | 0.22 | 359.1 | 43.5 |
| 3 | 0.3 | 313.0 | 21.6 | 0.27 | 270.2 | 14.8 | 0.33 | 356.4 | 35.9 |
| 4 | 0.4 | 303.1 | 18.1 | 0.36 | 257.3 | 12.9 | 0.44 | 349.5 | 29.0 |
| 5 | 0.5 | 283.1 | 15.5 | 0.45 | 234.5 | 11.9 | 0.55 | 333.2 | 23.5 |
| 6 | 0.6 | 246.8 | 14.9 | 0.54 | 200.1 | 13.1 | 0.66 | 299.1 | 20.3 |
| 7 | 0.7 | 198.8 | 19.9 | 0.63 | 167.5 | 21.2 | 0.77 | 241.0 | 22.6 |
| 8 | 0.8 | 167.5 | 59.8 | 0.72 | 150.6 | 63.9 | 0.88 | 189.4 | 54.9 |
| 9 | 0.9 | 155.8 | 140.2 | 0.81 | 144.2 | 104.3 | 0.99 | 168.9 | 208.7 |
| 10 | 1 | 152.0 | 168.6 | 0.9 | 141.8 | 115.6 | 1.1 | 163.0 | 295.8 |
| 11 | 1.1 | 150.7 | 173.7 | 0.99 | 141.0 | 118.1 | 1.21 | 161.2 | 309.8 |
| 12 | 1.2 | 150.3 | 174.9 | 1.08 | 140.6 | 118.8 | 1.32 | 160.6 | 312.4 |
| 13 | 1.3 | 150.1 | 175.3 | 1.17 | 140.5 | 119.0 | 1.43 | 160.4 | 313.1 |
| 14 | 1.4 | 150.0 | 175.5 | 1.26 | 140.4 | 119.1 | 1.54 | 160.3 | 313.3 |
| 15 | 1.5 | 150.0 | 175.5 | 1.35 | 140.4 | 119.2 | 1.65 | 160.3 | 313.4 |
| 16 | 1.6 | 150.0 | 175.5 | 1.44 | 140.3 | 119.2 | 1.76 | 160.3 | 313.5 |
| 17 | 1.7 | 150.0 | 175.5 | 1.53 | 140.3 | 119.2 | 1.87 | 160.3 | 313.5 |
| 18 | 1.8 | 150.0 | 175.5 | 1.62 | 140.3 | 119.2 | 1.98 | 160.3 | 313.5 |

Limits (signoff/primitives.toml, the project's own rows): c_range_ff at least 135 fF,
q_min at least 40, at every corner.

The varactor's failures, as signoff printed them:

    fail varactor_q_min: 11.9099 (at least 40) at ss; 3 values from 11.91 to 20.308, 3 outside
    fail varactor_w2_l0p18_nf140/licon.16: Magic: 280 of 'All taps must be contacted (licon.16)' at (0.63, 2), (1.48, 2), (2.33, 2) and 277 more

Verdict: SIGNOFF FAIL primitives (not signed off): 4 passed; failed: drc, spec; not applicable: lef, rebuilt, goals

