# MIM bank sizing, attempt 2 of 3 (issue 8)

Run: `signoff run signoff/primitives.toml` (whole) at commit 247e01a, started
2026-12-25T11:28:54Z, 17.8 s wall; `make primitives` before it. Figures as the bank benches
printed them (chitank/bench/bank.py on each bank as extracted, every code at
2.44 GHz).

Sizes: c_ratio first: 10 fingers of 5 um on the 10.8 um units, 4 on the 7.9 um units; unit MIMs 10.8 x 10.8 um (bank1, bank3) and 7.9 x 7.9 um
(bank4); switch L 0.15 um; pull-downs xhigh_po 0.35 um wide, l 6.8 um.

| bench | cell |
|---|---|
| bank1 | mim_bank_b1_w10p8_l10p8_sw5_nf10_rl6p8 |
| bank3 | mim_bank_b3_w10p8_l10p8_sw5_nf10_rl6p8 |
| bank4 | mim_bank_b4_w7p9_l7p9_sw5_nf4_rl6p8 |

| bench | corner | c_min (fF) | c_max (fF) | c_ratio | q_min | code_order |
|---|---|---|---|---|---|---|
| bank1 | tt | 27.8 | 125.8 | 4.525 | 34.6 | 1 |
| bank1 | ss | 30.2 | 141.8 | 4.692 | 21.1 | 1 |
| bank1 | ff | 25.5 | 110.7 | 4.344 | 49.4 | 1 |
| bank3 | tt | 192.7 | 880.9 | 4.571 | 34.5 | 1 |
| bank3 | ss | 214.8 | 993.3 | 4.624 | 21.1 | 1 |
| bank3 | ff | 176.6 | 775.8 | 4.393 | 48.9 | 1 |
| bank4 | tt | 200.8 | 1023.1 | 5.095 | 25.5 | 1 |
| bank4 | ss | 217.0 | 1159.8 | 5.345 | 15.5 | 1 |
| bank4 | ff | 185.1 | 896.2 | 4.842 | 21.9 | 1 |

Limits (signoff/primitives.toml, the project's own rows): q_min at least 40,
c_ratio at least 4, code_order at least 1.

The spec check's failures, as signoff printed them:

    fail bank1_q_min: 21.1413 (at least 40) at ss; 3 values from 21.141 to 49.436, 2 outside
    fail bank3_q_min: 21.0641 (at least 40) at ss; 3 values from 21.064 to 48.877, 2 outside
    fail bank4_q_min: 15.5125 (at least 40) at ss; 3 values from 15.512 to 25.544, 3 outside

Verdict: SIGNOFF FAIL primitives (not signed off): 5 passed; failed: spec; not applicable: lef, rebuilt, goals
