"""chitank.primitives.spiral.SquareSpiral: geometry, rules and outputs."""
import pytest

from chitank import tech
from chitank.primitives import ParameterError
from chitank.primitives.spiral import SquareSpiral

GRID_NM = 5
STEP_UM = 0.005


def nm(x_um):
    return round(x_um * 1000)


def turns_of(sp):
    return [seg for seg in sp.segments() if seg.role == "turn"]


SPIRALS = [(2, 15, 2, 150), (2.5, 12, 2, 200), (3, 10, 2, 250), (4, 6, 2, 300)]


@pytest.mark.parametrize("n, w_um, s_um, dout_um", SPIRALS)
def test_turn_count_and_lengths(n, w_um, s_um, dout_um):
    turns = turns_of(SquareSpiral(n, w_um, s_um, dout_um))
    assert len(turns) == round(4 * n)
    a_nm, p_nm = nm(dout_um - w_um), nm(w_um + s_um)
    # l0 = l1 = l2 = a, then pairs shrinking by the pitch: a - p, a - p, a - 2p, a - 2p, ...
    expect = [a_nm] + [a_nm - p_nm * (j // 2) for j in range(len(turns) - 1)]
    assert [nm(t.length_um) for t in turns] == expect


def test_turn_lengths_n2():
    # dout 150, w 15, s 2: a = 135 um, p = 17 um
    turns = turns_of(SquareSpiral(2, 15, 2, 150))
    assert [t.length_um for t in turns] == [135, 135, 135, 118, 118, 101, 101, 84]


@pytest.mark.parametrize("n, w_um, s_um, dout_um", SPIRALS)
def test_pitch_between_parallel_turns(n, w_um, s_um, dout_um):
    turns = turns_of(SquareSpiral(n, w_um, s_um, dout_um))
    p_nm = nm(w_um + s_um)
    for outer, inner in zip(turns, turns[4:]):
        if outer.start[1] == outer.end[1]:  # horizontal
            gap_nm = abs(nm(outer.start[1]) - nm(inner.start[1]))
        else:
            gap_nm = abs(nm(outer.start[0]) - nm(inner.start[0]))
        assert gap_nm == p_nm
        assert gap_nm - nm(w_um) == nm(s_um)  # edge spacing


@pytest.mark.parametrize("n, w_um, s_um, dout_um", SPIRALS)
def test_manhattan_on_grid_and_joined(n, w_um, s_um, dout_um):
    segs = SquareSpiral(n, w_um, s_um, dout_um).segments()
    for seg in segs:
        (xa, ya), (xb, yb) = seg.start, seg.end
        assert (xa == xb) != (ya == yb)
        for v in (xa, ya, xb, yb):
            assert abs(v * 1000 - nm(v)) < 1e-6 and nm(v) % GRID_NM == 0
    for prev, nxt in zip(segs, segs[1:]):
        assert prev.end == nxt.start


def test_rule_limits():
    r = tech.rules()
    w_min, s_min = r["met5_width_um"], r["met5_space_um"]
    SquareSpiral(2, w_min, s_min, 100)
    with pytest.raises(ParameterError, match=r"met5\.2"):
        SquareSpiral(2, 10, round(s_min - STEP_UM, 3), 100)
    with pytest.raises(ParameterError, match=r"met5\.1"):
        SquareSpiral(2, round(w_min - STEP_UM, 3), 2, 100)


def test_inner_diameter_zero_or_negative():
    n, w_um, s_um = 2, 10, 2
    dout_um = 2 * n * w_um + 2 * (n - 1) * s_um  # din = 0
    with pytest.raises(ParameterError, match="inner diameter"):
        SquareSpiral(n, w_um, s_um, dout_um)
    with pytest.raises(ParameterError, match="inner diameter"):
        SquareSpiral(n, w_um, s_um, dout_um - 10)


@pytest.mark.parametrize("field", ["n", "w", "s", "dout"])
@pytest.mark.parametrize("bad", ["10", True, float("nan")])
def test_garbled_parameter(field, bad):
    params = {"n": 2, "w": 10, "s": 2, "dout": 150}
    params[field] = bad
    with pytest.raises(ParameterError):
        SquareSpiral(**params)


@pytest.mark.parametrize("n", [2.1, 2.3, 3.125])
def test_n_not_quarter_turns(n):
    with pytest.raises(ParameterError, match="quarter turns"):
        SquareSpiral(n, 10, 2, 250)


def test_schematic():
    sp = SquareSpiral(2, 15, 2, 150)
    text = sp.schematic()
    assert f".subckt {sp.name} A B\n" in text
    assert "sky130_fd_pr__res_generic_m5" in text
    assert text.rstrip().endswith(".ends")


def test_tcl_paints():
    text = SquareSpiral(2, 15, 2, 150).draw().text()
    lines = text.splitlines()
    for layer in ("rm5", "via4", "metal4", "metal5"):
        assert f"paint {layer}" in lines
    assert "label A FreeSans 1 0 0 0 c metal5" in lines
    assert "label B FreeSans 1 0 0 0 c metal5" in lines
    assert lines.count("port make 1") == 1 and lines.count("port make 2") == 1
