# Varactor pair sizing, attempt 3 of 3 (issue 9)

Run: `signoff run signoff/primitives.toml --out build/signoff/varactor_a3` (whole) at commit a7f5bac, started
2026-12-25T11:55:57Z, 63.4 s wall; `make primitives` before it. The working tree held, besides
that commit, the pair helper's uncommitted benches and rows in signoff/primitives.toml
(pairn, pairp, gmid), which this record does not judge. Figures as the varactor bench
printed them (chitank/bench/varactor.py on the pair as extracted, parasitics "c": P and N
at 0.9 V, VTUNE from 0 to the corner's VDD in 19 points, the differential impedance
between P and N at 2.44 GHz).

Sizes: W 1 um, L 0.18 um (the least that var.2 and var.1 allow), 270 gates a side.

Why this size: q_min first: the least Q over VTUNE that the kit's model gives one device alone (P at 0.9 V, VTUNE 0 to 1.8 V in 0.1 V steps, 2.44 GHz) is highest at the least gate of all those scanned, W 1, 1.5, 2, 3, 5, 10, 20 um by L 0.18, 0.25, 0.35, 0.5, 1, 2 um: 14.8 at tt, 11.7 at ss, 20.4 at ff (tests/test_varactor.py, test_model_q_min_peaks_at_the_least_gate); no gate reaches 40, and Q does not depend on the count of gates; 270 gates hold c_range at ss (attempt 1's 240 gave 125.5 fF, 0.52 fF a gate).

| bench | cell |
|---|---|
| varactor | varactor_w1_l0p18_nf270 |

| corner | c_min (fF) | c_max (fF) | c_range (fF) | c_ratio | q_min |
|---|---|---|---|---|---|
| tt | 225.3 | 395.1 | 169.8 | 1.753 | 18.0 |
| ss | 212.4 | 353.5 | 141.1 | 1.665 | 14.6 |
| ff | 239.1 | 440.0 | 200.9 | 1.840 | 24.6 |

C and Q at each VTUNE point (differential, between P and N):

| k | VTUNE tt (V) | C tt (fF) | Q tt | VTUNE ss (V) | C ss (fF) | Q ss | VTUNE ff (V) | C ff (fF) | Q ff |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 395.1 | 43.9 | 0 | 353.5 | 29.3 | 0 | 440.0 | 73.6 |
| 1 | 0.1 | 394.3 | 38.5 | 0.09 | 352.0 | 25.6 | 0.11 | 439.6 | 64.6 |
| 2 | 0.2 | 392.5 | 32.8 | 0.18 | 348.8 | 22.0 | 0.22 | 438.6 | 54.8 |
| 3 | 0.3 | 388.1 | 27.4 | 0.27 | 342.1 | 18.7 | 0.33 | 435.9 | 45.0 |
| 4 | 0.4 | 378.2 | 22.7 | 0.36 | 329.1 | 16.1 | 0.44 | 428.9 | 36.1 |
| 5 | 0.5 | 358.2 | 19.2 | 0.45 | 306.3 | 14.6 | 0.55 | 412.6 | 29.0 |
| 6 | 0.6 | 321.9 | 18.0 | 0.54 | 271.9 | 15.5 | 0.66 | 378.4 | 24.6 |
| 7 | 0.7 | 274.0 | 23.0 | 0.63 | 239.4 | 24.2 | 0.77 | 320.1 | 26.5 |
| 8 | 0.8 | 242.8 | 69.0 | 0.72 | 222.6 | 76.0 | 0.88 | 268.3 | 61.9 |
| 9 | 0.9 | 231.1 | 171.8 | 0.81 | 216.2 | 130.2 | 0.99 | 247.8 | 244.7 |
| 10 | 1 | 227.4 | 210.1 | 0.9 | 213.9 | 145.7 | 1.1 | 241.8 | 356.2 |
| 11 | 1.1 | 226.1 | 216.5 | 0.99 | 213.0 | 148.8 | 1.21 | 240.0 | 373.2 |
| 12 | 1.2 | 225.6 | 217.8 | 1.08 | 212.7 | 149.5 | 1.32 | 239.4 | 376.0 |
| 13 | 1.3 | 225.4 | 218.2 | 1.17 | 212.5 | 149.8 | 1.43 | 239.2 | 376.7 |
| 14 | 1.4 | 225.4 | 218.3 | 1.26 | 212.4 | 149.9 | 1.54 | 239.1 | 376.9 |
| 15 | 1.5 | 225.3 | 218.4 | 1.35 | 212.4 | 149.9 | 1.65 | 239.1 | 377.0 |
| 16 | 1.6 | 225.3 | 218.4 | 1.44 | 212.4 | 149.9 | 1.76 | 239.1 | 377.0 |
| 17 | 1.7 | 225.3 | 218.4 | 1.53 | 212.4 | 149.9 | 1.87 | 239.1 | 377.0 |
| 18 | 1.8 | 225.3 | 218.4 | 1.62 | 212.4 | 149.9 | 1.98 | 239.1 | 377.0 |

Limits (signoff/primitives.toml, the project's own rows): c_range_ff at least 135 fF,
q_min at least 40, at every corner.

The varactor's failures, as signoff printed them:

    fail varactor_w1_l0p18_nf270/licon.16: Magic: 540 of 'All taps must be contacted (licon.16)' at (0.63, 1.5), (1.48, 1.5), (2.33, 1.5) and 537 more
    fail varactor_q_min: 14.5502 (at least 40) at ss; 3 values from 14.55 to 24.635, 3 outside

Verdict: SIGNOFF FAIL primitives (not signed off): 4 passed; failed: drc, spec; not applicable: lef, rebuilt, goals

