"""Mohan's coefficients in chitank.inductor.mohan against the ones copied out
of issue 3 and of the thesis's Table 2-1 by scripts/extract_mohan_coefficients.py."""
import csv
from pathlib import Path

import pytest

from chitank.inductor import mohan

FIXTURE = Path(__file__).parent / "fixtures" / "mohan_coefficients.csv"


def rows():
    with open(FIXTURE) as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def as_set(row):
    return float(row["beta"]), tuple(float(row[f"a{k}"]) for k in range(1, 6))


@pytest.mark.parametrize("shape", ["square", "octagon"])
def test_constants_equal_the_issue_text(shape):
    (row,) = [r for r in rows() if r["shape"] == shape and r["source"].startswith("issue 3")]
    assert mohan.COEFFICIENTS[shape] == as_set(row)


def test_thesis_table_2_1_differs_only_in_the_width_exponent():
    (row,) = [r for r in rows() if r["source"].startswith("thesis")]
    beta, mags = as_set(row)
    beta_q, alphas = mohan.COEFFICIENTS["square"]
    assert beta == beta_q
    same = [abs(a) == m for a, m in zip(alphas, mags)]
    # the thesis's text prints 0.417 for the width exponent where the quoted paper has 0.147
    assert same == [True, False, True, True, True]
    assert (abs(alphas[1]), mags[1]) == (0.147, 0.417)
