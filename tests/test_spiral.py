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


# ---------------------------------------------------------------- octagon

import klayout.db as db  # noqa: E402

from chitank.magic import GeometryError, Tcl  # noqa: E402
from chitank.primitives.spiral import OctagonSpiral  # noqa: E402

OCTAGONS = [(2, 12, 2, 150), (3, 10, 2, 250), (4, 8, 2, 300), (2.5, 12, 2, 200)]


@pytest.mark.parametrize("n, w_um, s_um, dout_um", OCTAGONS)
def test_octagon_8n_sides_at_45_degrees(n, w_um, s_um, dout_um):
    turns = turns_of(OctagonSpiral(n, w_um, s_um, dout_um))
    assert len(turns) == round(8 * n)
    for k, seg in enumerate(turns):
        (xa, ya), (xb, yb) = seg.start, seg.end
        dx, dy = nm(xb) - nm(xa), nm(yb) - nm(ya)
        if k % 2 == 0:
            assert (dx == 0) != (dy == 0)          # a flat
        else:
            assert dx != 0 and abs(dx) == abs(dy)  # a diagonal
        for v in (xa, ya, xb, yb):
            assert nm(v) % GRID_NM == 0


@pytest.mark.parametrize("n, w_um, s_um, dout_um", OCTAGONS)
def test_octagon_outline_width_and_spacing(n, w_um, s_um, dout_um):
    sp = OctagonSpiral(n, w_um, s_um, dout_um)
    pts = sp.outline_nm()
    assert all(x % GRID_NM == 0 and y % GRID_NM == 0 for x, y in pts)
    poly = db.Region(db.Polygon([db.Point(x, y) for x, y in pts]))
    assert poly.merged().count() == 1 and not list(poly.merged().each())[0].holes()
    # the spacing s between turns everywhere; the width w (a diagonal within
    # 3.6 nm) everywhere but at the point of the inner end, which keeps the met5 rule
    assert poly.space_check(nm(s_um)).is_empty()
    inner = [seg for seg in sp.segments() if seg.role == "underpass"][0].start
    ix, iy = nm(inner[0]), nm(inner[1])
    for pair in poly.width_check(nm(w_um) - 4).each():
        for e in (pair.first, pair.second):
            for pt in (e.p1, e.p2):
                assert max(abs(pt.x - ix), abs(pt.y - iy)) <= nm(w_um), (pt, inner)
    assert poly.width_check(nm(tech.rules()["met5_width_um"])).is_empty()
    assert not poly.width_check(nm(w_um) + 4).is_empty()


def test_octagon_flat_pitch_and_outer_size():
    turns = turns_of(OctagonSpiral(3, 10, 2, 250))
    bottoms = sorted({nm(t.start[1]) for t in turns if t.start[1] == t.end[1] and t.start[1] < 0})
    assert [b - a for a, b in zip(bottoms, bottoms[1:])] == [12000, 12000]
    assert -bottoms[0] + 5000 == 125000  # outer flat's edge at dout/2


def test_octagon_vertex_off_the_grid_refused(monkeypatch):
    sp = OctagonSpiral(3, 10, 2, 250)
    r0, p, c0, dc = sp._line_values_nm()
    monkeypatch.setattr(OctagonSpiral, "_line_values_nm", lambda self: (r0, p, c0 + 2, dc))
    with pytest.raises(ParameterError, match="off the"):
        OctagonSpiral(3, 10, 2, 250)


def test_emitter_refuses_an_off_grid_polygon_point():
    t = Tcl("x")
    with pytest.raises(GeometryError):
        t.polygon("metal5", [(0, 0), (10.002, 0), (10.002, 10.002)])


def test_octagon_too_small_refused():
    with pytest.raises(ParameterError):
        OctagonSpiral(4, 12, 2, 120)


# ---------------------------------------------------------------- over the shield

def test_shielded_spiral_name_ports_and_tcl():
    sp = SquareSpiral(3, 10, 2, 250, shield="met1")
    assert sp.name == "spiral_square_n3_w10_s2_d250_pgs"
    assert ".subckt spiral_square_n3_w10_s2_d250_pgs A B VSS\n" in sp.schematic()
    text = sp.draw().text()
    assert "paint metal1" in text and "label VSS" in text and "port make 3" in text
    assert "metal1" not in SquareSpiral(3, 10, 2, 250).draw().text()


@pytest.mark.parametrize("bad", ["met2", "poly", True, ""])
def test_unknown_shield_refused(bad):
    with pytest.raises(ParameterError, match="shield"):
        SquareSpiral(3, 10, 2, 250, shield=bad)
