# MIM bank sizing, attempt 3 of 3 (issue 8)

Run: `signoff run signoff/primitives.toml` (whole) at commit 88bce09, started
2026-12-25T11:29:23Z, 18.9 s wall; `make primitives` before it. Figures as the bank benches
printed them (chitank/bench/bank.py on each bank as extracted, every code at
2.44 GHz).

Sizes: q_min first: 20 fingers of 5 um on the 10.8 um units, 12 on the 7.9 um units; unit MIMs 10.8 x 10.8 um (bank1, bank3) and 7.9 x 7.9 um
(bank4); switch L 0.15 um; pull-downs xhigh_po 0.35 um wide, l 6.8 um.

| bench | cell |
|---|---|
| bank1 | mim_bank_b1_w10p8_l10p8_sw5_nf20_rl6p8 |
| bank3 | mim_bank_b3_w10p8_l10p8_sw5_nf20_rl6p8 |
| bank4 | mim_bank_b4_w7p9_l7p9_sw5_nf12_rl6p8 |

| bench | corner | c_min (fF) | c_max (fF) | c_ratio | q_min | code_order |
|---|---|---|---|---|---|---|
| bank1 | tt | 43.3 | 125.8 | 2.906 | 69.2 | 1 |
| bank1 | ss | 47.1 | 141.9 | 3.011 | 42.3 | 1 |
| bank1 | ff | 39.0 | 110.7 | 2.838 | 101.9 | 1 |
| bank3 | tt | 301.5 | 881.0 | 2.923 | 69.0 | 1 |
| bank3 | ss | 328.4 | 993.7 | 3.025 | 42.1 | 1 |
| bank3 | ff | 271.6 | 775.9 | 2.856 | 101.1 | 1 |
| bank4 | tt | 382.0 | 1023.4 | 2.679 | 76.6 | 1 |
| bank4 | ss | 426.1 | 1160.7 | 2.724 | 46.5 | 1 |
| bank4 | ff | 346.1 | 896.2 | 2.590 | 70.1 | 1 |

Limits (signoff/primitives.toml, the project's own rows): q_min at least 40,
c_ratio at least 4, code_order at least 1.

The spec check's failures, as signoff printed them:

    fail bank1_c_ratio: 2.83839 (at least 4) at ff; 3 values from 2.8384 to 3.0107, 3 outside
    fail bank3_c_ratio: 2.85615 (at least 4) at ff; 3 values from 2.8561 to 3.0253, 3 outside
    fail bank4_c_ratio: 2.58955 (at least 4) at ff; 3 values from 2.5896 to 2.724, 3 outside

Verdict: SIGNOFF FAIL primitives (not signed off): 5 passed; failed: spec; not applicable: lef, rebuilt, goals
