"""The model's L against the inductors that the thesis *High-Q Integrated
Inductors on Trenched Silicon Islands* reports (Sections 2.5 and 4.3 to 4.8,
copied out into tests/fixtures/thesis_inductors.csv by
scripts/extract_thesis_inductors.py). A case off by more than 20% stays in as a
listed miss (xfail, strict), never deleted; docs/model.md prints the table."""
import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "thesis_inductors.csv"
spec = importlib.util.spec_from_file_location("thesis_table", ROOT / "scripts" / "thesis_inductors_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

MISSES = {
    "fig4-21": "listed miss: the model reads 25% low; the thesis's 1.5-turn spirals route through a "
               "1.5 um first metal whose leads and shape the text does not give",
    "fig4-22": "listed miss: the model reads 22% low, as for fig4-21",
}
ROWS = table.rows(FIXTURE)
DESCRIBED = [r for r in ROWS if not isinstance(table.describe(r), str)]


def test_some_rows_are_described():
    assert [r["case"] for r in DESCRIBED] == ["fig2-14-rectangular", "fig4-21", "fig4-22", "fig4-23", "fig4-24"]


def test_round_is_not_described():
    (row,) = [r for r in ROWS if r["shape"] == "round"]
    assert table.describe(row).startswith("round")


@pytest.mark.parametrize("row", [pytest.param(r, id=r["case"], marks=[pytest.mark.xfail(
    reason=MISSES[r["case"]], strict=True)] if r["case"] in MISSES else []) for r in DESCRIBED])
def test_greenhouse_within_20_pct_of_the_thesis(row):
    lg, _lm = table.describe(row)
    l_nh = float(row["l_nh"])
    assert abs(lg - l_nh) / l_nh * 100 <= table.LIMIT_PCT
