#!/usr/bin/env python3
"""Prints, as Markdown tables, the figures that the model bench printed in the
last `signoff run signoff/primitives.toml` (build/signoff/primitives/spec/model/
CORNER/command.log): one row per spiral cell and corner, then the extracted run
of the bench's own cell. docs/model.md holds these tables as printed.

    python3 scripts/model_figures_table.py build/signoff/primitives/spec/model
"""
import re
import sys
from pathlib import Path

COLUMNS = (("l_nh", "L (nH)"), ("l_mohan_nh", "Mohan L (nH)"), ("l_disagree_pct", "disagree (%)"),
           ("q", "Q at 2.44 GHz"), ("srf_ghz", "SRF (GHz)"), ("cox_ff", "Cox to substrate (fF)"),
           ("cox_shield_ff", "Cox to shield (fF)"), ("shield_coverage", "shield coverage"),
           ("rdc_ohm", "DC Rs (ohm)"))
NOT_SHIELDED = ("cox_shield_ff", "shield_coverage")
CORNERS = ("tt", "ss", "ff")


def figures(log):
    return dict(re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", log.read_text(), re.M))


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    root = Path(argv[0])
    runs = {c: figures(root / c / "command.log") for c in CORNERS if (root / c / "command.log").is_file()}
    if set(runs) != set(CORNERS):
        raise SystemExit(f"command.log missing for corners {sorted(set(CORNERS) - set(runs))} under {root}")
    cells = sorted({k[: -len("_l_mohan_nh")] for k in runs["tt"] if k.endswith("_l_mohan_nh")})
    print("| cell | corner | " + " | ".join(h for _k, h in COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    for cell in cells:
        for c in CORNERS:
            vals = [runs[c].get(f"{cell}_{k}", "-" if k in NOT_SHIELDED and not cell.endswith("_pgs")
                                else "missing") for k, _h in COLUMNS]
            print(f"| spiral_{cell} | {c} | " + " | ".join(vals) + " |")
    print()
    print("| corner | l_disagree_pct (%) | ext_l_nh (nH) | ext_q | ext_c_ff (fF) | ext_cox_ff (fF) |")
    print("|---|---|---|---|---|---|")
    for c in CORNERS:
        r = runs[c]
        print(f"| {c} | " + " | ".join(r.get(k, "missing") for k in
                                       ("l_disagree_pct", "ext_l_nh", "ext_q", "ext_c_ff", "ext_cox_ff")) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
