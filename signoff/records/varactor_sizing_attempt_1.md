# Varactor pair sizing, attempt 1 of 3 (issue 9)

Run: `signoff run signoff/primitives.toml` (whole) at commit d00f522, started
2026-12-25T11:53:45Z, 35.0 s wall; `make primitives` before it. The working tree held, besides
that commit, the pair helper's uncommitted benches and rows in signoff/primitives.toml
(pairn, pairp, gmid), which this record does not judge. Figures as the varactor bench
printed them (chitank/bench/varactor.py on the pair as extracted, parasitics "c": P and N
at 0.9 V, VTUNE from 0 to the corner's VDD in 19 points, the differential impedance
between P and N at 2.44 GHz).

Sizes: W 1 um, L 0.18 um (the least that var.2 and var.1 allow), 240 gates a side.

Why this size: the coverage study's span: by the kit's model one such gate holds 2.50 fF in accumulation and 1.25 fF in depletion at tt (P and N at 0.9 V, VTUNE 0 and 1.8 V), so 240 gates give 300 to 600 fF a side, 150 to 300 fF differential, the study's assumption.

| bench | cell |
|---|---|
| varactor | varactor_w1_l0p18_nf240 |

| corner | c_min (fF) | c_max (fF) | c_range (fF) | c_ratio | q_min |
|---|---|---|---|---|---|
| tt | 200.3 | 351.2 | 150.9 | 1.754 | 18.0 |
| ss | 188.8 | 314.2 | 125.5 | 1.665 | 14.5 |
| ff | 212.5 | 391.1 | 178.5 | 1.840 | 24.6 |

C and Q at each VTUNE point (differential, between P and N):

| k | VTUNE tt (V) | C tt (fF) | Q tt | VTUNE ss (V) | C ss (fF) | Q ss | VTUNE ff (V) | C ff (fF) | Q ff |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 351.2 | 43.9 | 0 | 314.2 | 29.3 | 0 | 391.1 | 73.6 |
| 1 | 0.1 | 350.5 | 38.5 | 0.09 | 312.9 | 25.6 | 0.11 | 390.7 | 64.6 |
| 2 | 0.2 | 348.9 | 32.8 | 0.18 | 310.0 | 22.0 | 0.22 | 389.8 | 54.8 |
| 3 | 0.3 | 345.0 | 27.4 | 0.27 | 304.1 | 18.7 | 0.33 | 387.4 | 45.0 |
| 4 | 0.4 | 336.2 | 22.7 | 0.36 | 292.6 | 16.1 | 0.44 | 381.3 | 36.1 |
| 5 | 0.5 | 318.4 | 19.2 | 0.45 | 272.3 | 14.5 | 0.55 | 366.7 | 29.0 |
| 6 | 0.6 | 286.1 | 18.0 | 0.54 | 241.7 | 15.5 | 0.66 | 336.3 | 24.6 |
| 7 | 0.7 | 243.5 | 23.0 | 0.63 | 212.8 | 24.2 | 0.77 | 284.5 | 26.5 |
| 8 | 0.8 | 215.8 | 69.0 | 0.72 | 197.9 | 76.0 | 0.88 | 238.5 | 61.9 |
| 9 | 0.9 | 205.4 | 171.8 | 0.81 | 192.2 | 130.2 | 0.99 | 220.3 | 244.7 |
| 10 | 1 | 202.1 | 210.1 | 0.9 | 190.1 | 145.7 | 1.1 | 214.9 | 356.2 |
| 11 | 1.1 | 200.9 | 216.5 | 0.99 | 189.3 | 148.8 | 1.21 | 213.3 | 373.2 |
| 12 | 1.2 | 200.5 | 217.8 | 1.08 | 189.0 | 149.5 | 1.32 | 212.8 | 376.0 |
| 13 | 1.3 | 200.4 | 218.2 | 1.17 | 188.9 | 149.8 | 1.43 | 212.6 | 376.7 |
| 14 | 1.4 | 200.3 | 218.3 | 1.26 | 188.8 | 149.9 | 1.54 | 212.6 | 376.9 |
| 15 | 1.5 | 200.3 | 218.4 | 1.35 | 188.8 | 149.9 | 1.65 | 212.5 | 377.0 |
| 16 | 1.6 | 200.3 | 218.4 | 1.44 | 188.8 | 149.9 | 1.76 | 212.5 | 377.0 |
| 17 | 1.7 | 200.3 | 218.4 | 1.53 | 188.8 | 149.9 | 1.87 | 212.5 | 377.0 |
| 18 | 1.8 | 200.3 | 218.4 | 1.62 | 188.8 | 149.9 | 1.98 | 212.5 | 377.0 |

Limits (signoff/primitives.toml, the project's own rows): c_range_ff at least 135 fF,
q_min at least 40, at every corner.

The varactor's failures, as signoff printed them:

    fail varactor_w1_l0p18_nf240/licon.16: Magic: 480 of 'All taps must be contacted (licon.16)' at (0.63, 1.5), (1.48, 1.5), (2.33, 1.5) and 477 more
    fail varactor_c_range: 125.456 fF (at least 135) at ss; 3 values from 125.46 to 178.54, 1 outside
    fail varactor_q_min: 14.5498 (at least 40) at ss; 3 values from 14.55 to 24.635, 3 outside

Verdict: SIGNOFF FAIL primitives (not signed off): 4 passed; failed: drc, spec; not applicable: lef, rebuilt, goals

