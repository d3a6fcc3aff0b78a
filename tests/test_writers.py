"""chitank.inductor.writers: the series subckt read back (its text and an
ngspice operating point), and the Touchstone file read back into Zin."""
import re

import pytest

from chitank.inductor import ModelError, pi, writers
from spicerun import run_ngspice
from chitank.primitives.spiral import SquareSpiral

F_HZ = 2.44e9
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"




@pytest.fixture(scope="module")
def model():
    return pi.of_spiral(SquareSpiral(3, 10, 2, 250))


def _sections(text):
    """{'RS': [ohm, ...], 'LS': [nH, ...]} from the series subckt's element lines;
    every non-comment line must be understood."""
    out = {"RS": [], "LS": [], "CS": []}
    body = [l for l in text.splitlines() if l.strip() and not l.startswith("*")]
    assert body[0].startswith(".subckt ") and body[-1] == ".ends"
    for line in body[1:-1]:
        m = re.fullmatch(r"(RS\d+|LS\d+|CS)\s+\S+\s+\S+\s+" + NUMBER + r"(n?)", line)
        assert m, f"unparsed line: {line!r}"
        kind = m.group(1)[:2]
        value = float(m.group(2))
        if kind == "LS":
            assert m.group(3) == "n"
        else:
            assert m.group(3) == ""
        out[kind].append(value)
    return out


def test_series_refuses_three_sections(model):
    with pytest.raises(ModelError):
        writers.subckt_series(model, F_HZ, sections=3)
    with pytest.raises(ModelError):
        writers.subckt_series(model, F_HZ, sections=4.0)


@pytest.mark.parametrize("sections", [4, 7])
def test_series_sections_sum(model, sections):
    text = writers.subckt_series(model, F_HZ, sections=sections)
    parts = _sections(text)
    assert len(parts["RS"]) == sections and len(parts["LS"]) == sections
    assert parts["CS"] == [pytest.approx(model.cs_f, rel=1e-5, abs=0)]
    # six significant digits per element
    assert sum(parts["RS"]) == pytest.approx(model.rs_ohm(F_HZ), rel=1e-5, abs=0)
    assert sum(parts["LS"]) == pytest.approx(model.ls_nh, rel=1e-5, abs=0)
    head = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M)
    assert head.group(2).split() == ["A", "B"] + [f"N{k}" for k in range(1, sections)]


def test_series_dc_by_ngspice(model, tmp_path):
    deck = tmp_path / "series_op.sp"
    deck.write_text(
        "* series branch of SquareSpiral(3, 10, 2, 250) at DC: 1 A into A, B grounded\n"
        + writers.subckt_series(model, 0.0, name="LSER")
        + "X1 a 0 n1 n2 n3 LSER\n"
        "I1 0 a dc 1\n"
        ".control\n"
        "set numdgt=12\n"
        "op\n"
        "print v(a)\n"
        ".endc\n"
        ".end\n")
    out = run_ngspice(deck)
    found = re.findall(r"^\s*v\(a\)\s*=\s*" + NUMBER + r"\s*$", out, re.M)
    assert len(found) == 1, out
    assert float(found[0]) == pytest.approx(model.rdc_ohm, rel=1e-6, abs=0)


def test_pi_subckt_values(model):
    text = writers.subckt_pi(model, F_HZ, name="LPI")
    vals = {}
    for line in text.splitlines():
        if line.startswith("*") or line.startswith("."):
            continue
        m = re.fullmatch(r"(\w+)\s+(\w+)\s+(\w+)\s+" + NUMBER + r"(n?)", line)
        assert m, f"unparsed line: {line!r}"
        vals[m.group(1)] = (m.group(2), m.group(3), float(m.group(4)))
    assert vals["RS"][2] == pytest.approx(model.rs_ohm(F_HZ), rel=1e-5, abs=0)
    assert vals["LS"][2] == pytest.approx(model.ls_nh, rel=1e-5, abs=0)
    assert vals["COXA"][2] == pytest.approx(model.cox_f / 2, rel=1e-5, abs=0)
    assert vals["COXB"][2] == pytest.approx(model.cox_f / 2, rel=1e-5, abs=0)
    assert vals["RSIA"][:2] == ("xa", "SUB") and vals["CSIB"][:2] == ("xb", "SUB")


def _touchstone_rows(text):
    lines = text.splitlines()
    opts = [l for l in lines if l.startswith("#")]
    assert opts == ["# GHZ S RI R 50"]
    rows = []
    seen_option = False
    for line in lines:
        if line.startswith("!"):
            continue
        if line.startswith("#"):
            seen_option = True
            continue
        assert seen_option, "data before the option line"
        nums = [float(x) for x in line.split()]
        assert len(nums) == 9, f"unparsed line: {line!r}"
        f = nums[0] * 1e9
        c = [complex(nums[k], nums[k + 1]) for k in (1, 3, 5, 7)]
        rows.append((f, c[0], c[1], c[2], c[3], line.split()))  # s11, s21, s12, s22
    return rows


FREQS = writers.log_freqs_hz(1e8, 2e10, 5)


def test_touchstone(model):
    rows = _touchstone_rows(writers.touchstone(model, FREQS))
    assert len(rows) == len(FREQS)
    for f_want, (f, s11, s21, s12, s22, words) in zip(FREQS, rows):
        assert f == pytest.approx(f_want, rel=1e-8, abs=0)
        assert words[3:5] == words[5:7]  # S21 and S12 as written
        assert s12 == s21
        assert abs(s11) ** 2 + abs(s21) ** 2 <= 1 + 1e-9
        assert abs(s22) ** 2 + abs(s12) ** 2 <= 1 + 1e-9
        # port 2 shorted: S11' = S11 - S12 S21 / (1 + S22), Z = 50 (1 + S11') / (1 - S11')
        s11p = s11 - s12 * s21 / (1 + s22)
        z = 50 * (1 + s11p) / (1 - s11p)
        zm = model.z_in(f_want)
        assert abs(z - zm) <= 1e-6 * abs(zm), (f, z, zm)


def test_touchstone_other_reference(model):
    text = writers.touchstone(model, [F_HZ], z0_ohm=75.0)
    assert "# GHZ S RI R 75" in text.splitlines()


def test_table(model):
    text = writers.table(model, [1e9, F_HZ])
    rows = [l.split() for l in text.splitlines() if not l.startswith("#")]
    assert len(rows) == 2
    f, l_nh, q, rs = (float(x) for x in rows[1])
    assert f * 1e9 == pytest.approx(F_HZ, rel=1e-3, abs=0)
    assert l_nh == pytest.approx(model.l_nh(F_HZ), rel=1e-4, abs=0)
    assert q == pytest.approx(model.q(F_HZ), rel=1e-4, abs=0)
    m = re.search(r"^# srf_ghz = " + NUMBER + "$", text, re.M)
    assert m and float(m.group(1)) * 1e9 == pytest.approx(model.srf_hz(), rel=1e-4, abs=0)


def test_log_freqs():
    fs = writers.log_freqs_hz(1e8, 1e10, 10)
    assert len(fs) == 21
    assert fs[0] == 1e8 and fs[-1] == pytest.approx(1e10, rel=1e-12, abs=0)
    for a, b in zip(fs, fs[1:]):
        assert b / a == pytest.approx(10 ** 0.1, rel=1e-12, abs=0)
    with pytest.raises(ModelError):
        writers.log_freqs_hz(1e10, 1e8)
    with pytest.raises(ModelError):
        writers.log_freqs_hz(0.0, 1e8)
