"""chitank.bench.substitute: the series branch in place of the marker, the
extraction's wire resistors on the spiral's nets removed (second review, case 6)
and its capacitance spread over the sections (case 2)."""
import re
import subprocess
from pathlib import Path

import pytest

from chitank.bench import BenchError
from chitank.bench.substitute import substitute
from chitank.inductor import pi, writers
from chitank.primitives.spiral import SquareSpiral

CASES = Path(__file__).parent / "cases"
MODEL = pi.of_spiral(SquareSpiral(3, 10, 2, 250))


def branch(f_hz=2.44e9, sections=4):
    return writers.subckt_series(MODEL, f_hz, sections, name="br"), "br"


def run(text, sections=4, f_hz=2.44e9):
    b, name = branch(f_hz, sections)
    return substitute(text, "spiral_case", b, name, sections)


def cell_body(text):
    body = text.split(".subckt spiral_case")[1]
    return [line.split() for line in body.splitlines()[1:] if line.strip() and not line.startswith(".ends")]


def test_wire_resistors_removed_and_pieces_joined():
    new, spiral, other, c_spiral = run((CASES / "extracted_spiral_rc.spice").read_text())
    lines = cell_body(new)
    assert (spiral, other) == ("A", "B")
    names = [t[0] for t in lines]
    assert not any(n in names for n in ("R0", "R1", "R2"))
    assert "A__1" not in new.split(".subckt spiral_case")[1] and "A__2" not in new.split(".subckt spiral_case")[1]
    assert c_spiral == pytest.approx(300e-15)


def test_capacitance_spread_half_weight_at_the_ends():
    new, *_ = run((CASES / "extracted_spiral_rc.spice").read_text())
    caps = {}
    for t in cell_body(new):
        if t[0].startswith("Cw") and t[2] == "untied_substrate" and t[0] != "Cw4":
            caps.setdefault(t[1], 0.0)
            caps[t[1]] += float(t[3])
    total = sum(caps.values())
    assert total == pytest.approx(300e-15)
    assert caps["A"] == pytest.approx(total / 8)
    assert caps["B"] == pytest.approx(total / 8 + 0.0)  # B's own Cw4 is left out of this sum
    inner = [v for k, v in caps.items() if k.startswith("spiral_case_N")]
    assert len(inner) == 3 and all(v == pytest.approx(total / 4) for v in inner)


def test_a_b_capacitor_kept_between_the_ports():
    new, *_ = run((CASES / "extracted_spiral_rc.spice").read_text())
    assert ["Cw0", "A", "B", "7.762e-17"] in cell_body(new)


@pytest.mark.parametrize("case, words", [("extracted_two_markers.spice", "2 marker devices"),
                                         ("extracted_no_marker.spice", "0 marker devices")])
def test_marker_count_refused(case, words):
    with pytest.raises(BenchError, match=words):
        run((CASES / case).read_text())


def test_three_sections_refused():
    b, name = branch(sections=4)
    with pytest.raises(BenchError, match="at least 4"):
        substitute((CASES / "extracted_spiral_rc.spice").read_text(), "spiral_case", b, name, 3)


def test_missing_cell_refused():
    with pytest.raises(BenchError, match="no complete .subckt"):
        substitute("* empty\n", "spiral_case", *branch(), 4)


def test_dc_resistance_equals_the_model_rdc(tmp_path):
    """Case 6: R(A to B) at DC of the substituted netlist equals the model's DC
    resistance within 1%; the extraction's 1.5 ohm of wire is not counted."""
    new, *_ = run((CASES / "extracted_spiral_rc.spice").read_text(), f_hz=0.0)
    net = tmp_path / "net.spice"
    net.write_text(new)
    deck = tmp_path / "dc.sp"
    deck.write_text(f"* dc resistance\n.include {net}\nX1 a 0 spiral_case\nI1 0 a dc 1\n"
                    ".control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"^v\(a\)\s*=\s*([-+\d.eE]+)", r.stdout, re.M)
    assert m, r.stdout
    assert float(m.group(1)) == pytest.approx(MODEL.rdc_ohm, rel=0.01)


def test_marker_shorted_by_wire_refused():
    text = (CASES / "extracted_spiral_rc.spice").read_text().replace("R0 B A__2", "R0 A A__2")
    with pytest.raises(BenchError, match="shorted"):
        run(text)
