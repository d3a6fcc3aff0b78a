# MIM bank sizing, attempt 1 of 3 (issue 8)

Run: `signoff run signoff/primitives.toml` (whole) at commit 0552b9e, started
2026-12-25T11:28:01Z, 16.1 s wall; `make primitives` before it. Figures as the bank benches
printed them (chitank/bench/bank.py on each bank as extracted, every code at
2.44 GHz).

Sizes: the coverage study's sizes: 12 fingers of 5 um on the 10.8 um MIM units (bank1, bank3), 8 on the 7.9 um units (bank4); unit MIMs 10.8 x 10.8 um (bank1, bank3) and 7.9 x 7.9 um
(bank4); switch L 0.15 um; pull-downs xhigh_po 0.35 um wide, l 6.8 um.

| bench | cell |
|---|---|
| bank1 | mim_bank_b1_w10p8_l10p8_sw5_nf12_rl6p8 |
| bank3 | mim_bank_b3_w10p8_l10p8_sw5_nf12_rl6p8 |
| bank4 | mim_bank_b4_w7p9_l7p9_sw5_nf8_rl6p8 |

| bench | corner | c_min (fF) | c_max (fF) | c_ratio | q_min | code_order |
|---|---|---|---|---|---|---|
| bank1 | tt | 31.3 | 125.8 | 4.024 | 41.6 | 1 |
| bank1 | ss | 35.1 | 141.8 | 4.036 | 25.4 | 1 |
| bank1 | ff | 28.6 | 110.7 | 3.872 | 59.5 | 1 |
| bank3 | tt | 217.1 | 880.9 | 4.058 | 41.4 | 1 |
| bank3 | ss | 242.1 | 993.4 | 4.103 | 25.3 | 1 |
| bank3 | ff | 198.5 | 775.8 | 3.909 | 58.9 | 1 |
| bank4 | tt | 303.2 | 1023.3 | 3.375 | 51.1 | 1 |
| bank4 | ss | 331.4 | 1160.5 | 3.502 | 31.0 | 1 |
| bank4 | ff | 276.4 | 896.2 | 3.243 | 44.3 | 1 |

Limits (signoff/primitives.toml, the project's own rows): q_min at least 40,
c_ratio at least 4, code_order at least 1.

The spec check's failures, as signoff printed them:

    fail bank1_q_min: 25.3651 (at least 40) at ss; 3 values from 25.365 to 59.45, 1 outside
    fail bank1_c_ratio: 3.87191 (at least 4) at ff; 3 values from 3.8719 to 4.0356, 1 outside
    fail bank3_q_min: 25.2725 (at least 40) at ss; 3 values from 25.273 to 58.857, 1 outside
    fail bank3_c_ratio: 3.90928 (at least 4) at ff; 3 values from 3.9093 to 4.1028, 1 outside
    fail bank4_q_min: 30.9946 (at least 40) at ss; 3 values from 30.995 to 51.062, 1 outside
    fail bank4_c_ratio: 3.2427 (at least 4) at ff; 3 values from 3.2427 to 3.5016, 3 outside

Verdict: SIGNOFF FAIL primitives (not signed off): 5 passed; failed: spec; not applicable: lef, rebuilt, goals
