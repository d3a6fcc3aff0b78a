#!/usr/bin/env python3
"""Prints, as a Markdown table, the model's inductance for each inductor that the
thesis *High-Q Integrated Inductors on Trenched Silicon Islands* reports
(tests/fixtures/thesis_inductors.csv, copied out of its Sections 2.5 and 4.3 to
4.8 by scripts/extract_thesis_inductors.py), beside the thesis's L.

A row is described when the text states n, w, s and dout and the shape is not
round; a shape the text leaves unstated is drawn square. Greenhouse's L is of
the turns alone (no leads, no underpass), Mohan's from the same parameters.
docs/model.md holds this table as the command printed it.

    build/venv/bin/python scripts/thesis_inductors_table.py tests/fixtures/thesis_inductors.csv
"""
import csv
import sys

from chitank.inductor import greenhouse, mohan
from chitank.primitives.spiral import SquareSpiral

LIMIT_PCT = 20.0
NEEDED = ("n", "w_um", "s_um", "dout_um")


def rows(path):
    with open(path) as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def describe(row):
    """(l_greenhouse_nh, l_mohan_nh) or the reason the model does not describe it."""
    if row["shape"] == "round":
        return "round: the model describes square and octagonal spirals only"
    missing = [k.replace("_um", "") for k in NEEDED if not row[k]]
    if missing:
        return "the text does not state " + ", ".join(missing)
    n, w, s, d = (float(row[k]) for k in NEEDED)
    sp = SquareSpiral(n, w, s, d)
    turns = [seg for seg in sp.segments() if seg.role == "turn"]
    return greenhouse.l_greenhouse_nh(turns), mohan.l_mohan_nh("square", n, w, s, d)


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    print("| case | section | thesis L (nH) | n | w (um) | s (um) | dout (um) | shape | Greenhouse (nH) | "
          "error | Mohan (nH) | error | within 20% |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows(argv[0]):
        head = (f"| {r['case']} | {r['section']} | {r['l_nh']} | {r['n'] or '-'} | {r['w_um'] or '-'} | "
                f"{r['s_um'] or '-'} | {r['dout_um'] or '-'} | {r['shape']} |")
        got = describe(r)
        if isinstance(got, str):
            print(f"{head} not described: {got} | | | | |")
            continue
        lg, lm = got
        l_nh = float(r["l_nh"])
        eg, em = 100 * (lg - l_nh) / l_nh, 100 * (lm - l_nh) / l_nh
        verdict = "yes" if abs(eg) <= LIMIT_PCT else "**no: listed miss**"
        print(f"{head} {lg:.3f} | {eg:+.1f}% | {lm:.3f} | {em:+.1f}% | {verdict} |")


if __name__ == "__main__":
    main(sys.argv[1:])
