"""The thesis's reported inductors, copied out of "High-Q Integrated
Inductors on Trenched Silicon Islands" (M.Sc. thesis, Georgia Institute of
Technology, 2005), Secs. 2.5, 4.6 to 4.8, by scripts/extract_thesis_inductors.py.
Reads the committed fixture only."""
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "thesis_inductors.csv"
SCRIPT = ROOT / "scripts" / "extract_thesis_inductors.py"
NUMBERS = ("l_nh", "n", "w_um", "s_um", "dout_um", "t_um")


def rows():
    lines = FIXTURE.read_text(encoding="utf-8").splitlines()
    return {r["case"]: r for r in
            csv.DictReader(l for l in lines if not l.startswith("#"))}


def test_header_names_the_document_and_generator():
    head = [l for l in FIXTURE.read_text(encoding="utf-8").splitlines()
            if l.startswith("#")]
    text = " ".join(head)
    assert "High-Q Integrated Inductors on Trenched Silicon Islands" in text
    assert "scripts/extract_thesis_inductors.py" in text
    assert "do not edit by hand" in text


def test_numbers_parse():
    for case, r in rows().items():
        assert float(r["l_nh"]) > 0, case
        for col in NUMBERS:
            if r[col]:
                assert float(r[col]) > 0, (case, col)
        assert r["shape"] in ("round", "rectangular", "unstated"), case


def test_fig4_24_and_table4_1():
    r = rows()
    got = {c: float(r["fig4-24"][c])
           for c in ("l_nh", "n", "w_um", "s_um", "dout_um")}
    assert got == dict(l_nh=3.3, n=2.5, w_um=20, s_um=20, dout_um=400)
    assert float(r["table4-1"]["l_nh"]) == 1.08


def test_missing_caption_fails(tmp_path):
    out = tmp_path / "out.csv"
    run = subprocess.run(
        [sys.executable, str(SCRIPT),
         str(ROOT / "tests" / "cases" / "thesis_no_fig4-24.txt"), str(out)],
        capture_output=True, text=True)
    assert run.returncode != 0
    assert "fig4-24" in run.stderr
    assert not out.exists()
