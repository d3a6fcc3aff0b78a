"""chitank.inductor.greenhouse against Grover's closed forms (F. W. Grover,
*Inductance Calculations*: the square of rectangular wire, filaments meeting at
a point, collinear filaments) and against its own two routes (the parallel
closed form and the Neumann quadrature)."""
import math

import numpy as np
import pytest

from chitank import stack
from chitank.geometry import Segment
from chitank.inductor import ModelError, greenhouse, mohan
from chitank.primitives.spiral import OctagonSpiral


def square_loop(a_um, w_um, layer="met5"):
    pts = [(0.0, 0.0), (a_um, 0.0), (a_um, a_um), (0.0, a_um), (0.0, 0.0)]
    return [Segment(p, q, w_um, layer) for p, q in zip(pts, pts[1:])]


def grover_square_nh(a_um, w_um, t_um):
    # L = 0.008 a [ln(a/(w+t)) + 0.2235 (w+t)/a + 0.726] uH, a in cm  ->  8e-4 a_um [...] nH
    wt = w_um + t_um
    return 8e-4 * a_um * (math.log(a_um / wt) + 0.2235 * wt / a_um + 0.726)


def grover_vertex_nh(l_um, m_um, eps_rad):
    """Two filaments l and m drawn away from a common point at angle eps,
    currents both away from (or both into) the point."""
    r = math.sqrt(l_um ** 2 + m_um ** 2 - 2 * l_um * m_um * math.cos(eps_rad))
    return 1e-4 * 2 * math.cos(eps_rad) * (l_um * math.atanh(m_um / (l_um + r))
                                           + m_um * math.atanh(l_um / (m_um + r)))


def test_square_loop_against_grover():
    a, w = 200.0, 10.0
    t = stack.heights_um()["met5"][1]
    got = greenhouse.l_greenhouse_nh(square_loop(a, w))
    hand = grover_square_nh(a, w, t)
    assert got == pytest.approx(hand, rel=0.02, abs=0)
    assert 0.5 < hand < 0.65  # about 0.58 nH


def test_square_loop_counter_clockwise_and_clockwise_equal():
    a, w = 200.0, 10.0
    ccw = square_loop(a, w)
    cw = [Segment(s.end, s.start, s.width_um, s.layer) for s in reversed(ccw)]
    assert greenhouse.l_greenhouse_nh(cw) == pytest.approx(greenhouse.l_greenhouse_nh(ccw), rel=1e-12, abs=0)


# two parallel filaments along x, d apart: the first [0, 100], the second [30, 180]
PAR = dict(l1=100.0, b1=30.0, l2=150.0, d=7.0)


def test_parallel_closed_form_against_neumann():
    l1, b1, l2, d = PAR["l1"], PAR["b1"], PAR["l2"], PAR["d"]
    closed = greenhouse.mutual_parallel_nh(0.0, l1, b1, b1 + l2, d)
    assert closed > 0
    x = [1.0, 0.0, 0.0]
    first_then_second = greenhouse.mutual_neumann_nh([0, 0, 0], x, l1, [b1, d, 0], x, l2)
    second_then_first = greenhouse.mutual_neumann_nh([b1, d, 0], x, l2, [0, 0, 0], x, l1)
    assert first_then_second == pytest.approx(closed, rel=1e-6, abs=0)
    assert second_then_first == pytest.approx(closed, rel=1e-6, abs=0)
    # the closed form in the other order: the second's frame, the first at [-b1, l1 - b1]
    assert greenhouse.mutual_parallel_nh(0.0, l2, -b1, l1 - b1, d) == pytest.approx(closed, rel=1e-12, abs=0)


def test_parallel_reversed_current_flips_sign():
    l1, b1, l2, d = PAR["l1"], PAR["b1"], PAR["l2"], PAR["d"]
    closed = greenhouse.mutual_parallel_nh(0.0, l1, b1, b1 + l2, d)
    x, mx = [1.0, 0.0, 0.0], [-1.0, 0.0, 0.0]
    # the second filament run backwards, from its far end
    back = greenhouse.mutual_neumann_nh([0, 0, 0], x, l1, [b1 + l2, d, 0], mx, l2)
    back_swapped = greenhouse.mutual_neumann_nh([b1 + l2, d, 0], mx, l2, [0, 0, 0], x, l1)
    assert back == pytest.approx(-closed, rel=1e-6, abs=0)
    assert back_swapped == pytest.approx(-closed, rel=1e-6, abs=0)


def test_parallel_segments_both_orders_and_directions():
    # two met5 segments side by side, 12 um apart (w 10, s 2): mutual_nh is symmetric,
    # flips with one current, and does not depend on which end a segment is drawn from
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((30.0, 12.0), (180.0, 12.0), 10.0, "met5")
    b_drawn_back = Segment((180.0, 12.0), (30.0, 12.0), 10.0, "met5", direction=-1)
    b_reversed = Segment((30.0, 12.0), (180.0, 12.0), 10.0, "met5", direction=-1)
    m = greenhouse.mutual_nh(a, b)
    assert m > 0
    assert greenhouse.mutual_nh(b, a) == pytest.approx(m, rel=1e-12, abs=0)
    assert greenhouse.mutual_nh(a, b_drawn_back) == pytest.approx(m, rel=1e-12, abs=0)
    assert greenhouse.mutual_nh(b_drawn_back, a) == pytest.approx(m, rel=1e-12, abs=0)
    assert greenhouse.mutual_nh(a, b_reversed) == pytest.approx(-m, rel=1e-12, abs=0)
    assert greenhouse.mutual_nh(b_reversed, a) == pytest.approx(-m, rel=1e-12, abs=0)
    # same layer side by side: the closed form at the geometric mean distance
    g = greenhouse.gmd_um(12.0, 10.0)
    assert m == pytest.approx(greenhouse.mutual_parallel_nh(0, 100, 30, 180, g), rel=1e-12, abs=0)


def test_met4_under_met5_takes_the_vertical_distance():
    z5 = stack.heights_um()["met5"][0] + stack.heights_um()["met5"][1] / 2
    z4 = stack.heights_um()["met4"][0] + stack.heights_um()["met4"][1] / 2
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((20.0, 0.0), (60.0, 0.0), 10.0, "met4")
    hand = greenhouse.mutual_parallel_nh(0, 100, 20, 60, z5 - z4)
    assert z5 - z4 == pytest.approx(1.5575, abs=1e-9)
    assert greenhouse.mutual_nh(a, b) == pytest.approx(hand, rel=1e-12, abs=0)
    assert greenhouse.mutual_nh(b, a) == pytest.approx(hand, rel=1e-12, abs=0)


def _ln_gmd_thin_strips(d, a):
    """ln GMD of two equal thin strips of width a side by side, centres d apart:
    (1/a^2) int int ln|d + x - y| dx dy = [F(d+a) + F(d-a) - 2 F(d)] / a^2,
    F(u) = u^2 ln|u| / 2 - 3 u^2 / 4."""
    def f(u):
        return 0.0 if u == 0 else u * u * math.log(abs(u)) / 2 - 0.75 * u * u
    return (f(d + a) + f(d - a) - 2 * f(d)) / (a * a)


@pytest.mark.parametrize("d_um, tol", [(12.0, 1e-3), (20.0, 1e-5), (10.0, 5e-3)])
def test_gmd_against_exact_integral(d_um, tol):
    exact = math.exp(_ln_gmd_thin_strips(d_um, 10.0))
    assert greenhouse.gmd_um(d_um, 10.0) == pytest.approx(exact, rel=tol, abs=0)
    assert greenhouse.gmd_um(d_um, 10.0) < d_um


def test_gmd_overlap_refused():
    with pytest.raises(ModelError):
        greenhouse.gmd_um(8.0, 10.0)


@pytest.mark.parametrize("eps_deg", [45.0, 135.0])
@pytest.mark.parametrize("l_um, m_um", [(120.0, 80.0), (80.0, 120.0)])
def test_filaments_meeting_at_a_vertex(eps_deg, l_um, m_um):
    # path P -> V -> Q: the first current runs into the vertex V, the second out of it;
    # eps is the angle between V->P and V->Q, so the currents' dot product is -cos(eps)
    e = math.radians(eps_deg)
    v = np.zeros(3)
    to_p = np.array([1.0, 0.0, 0.0])
    to_q = np.array([math.cos(e), math.sin(e), 0.0])
    p = v + l_um * to_p
    hand = -grover_vertex_nh(l_um, m_um, e)
    in_out = greenhouse.mutual_neumann_nh(p, -to_p, l_um, v, to_q, m_um)
    out_in = greenhouse.mutual_neumann_nh(v, to_q, m_um, p, -to_p, l_um)
    assert in_out == pytest.approx(hand, rel=1e-6, abs=0)
    assert out_in == pytest.approx(hand, rel=1e-6, abs=0)
    # both currents away from the vertex: Grover's sign
    away = greenhouse.mutual_neumann_nh(v, to_p, l_um, v, to_q, m_um)
    assert away == pytest.approx(grover_vertex_nh(l_um, m_um, e), rel=1e-6, abs=0)
    # a 45 degree bend of a path (eps 135) adds; a hairpin at eps 45 subtracts
    assert (in_out > 0) == (eps_deg > 90)


def test_octagon_corner_segments_by_mutual_nh():
    # two met5 segments of a path meeting at a 135 degree corner (eps = 135 degrees)
    s1 = Segment((-100.0, 0.0), (0.0, 0.0), 10.0, "met5")
    s2 = Segment((0.0, 0.0), (60.0 / math.sqrt(2), 60.0 / math.sqrt(2)), 10.0, "met5")
    hand = -grover_vertex_nh(100.0, 60.0, math.radians(135))
    assert greenhouse.mutual_nh(s1, s2) == pytest.approx(hand, rel=1e-6, abs=0)
    assert greenhouse.mutual_nh(s2, s1) == pytest.approx(hand, rel=1e-6, abs=0)


def test_collinear_with_gap_against_grover():
    # filaments l and m on one line, delta apart end to end, currents the same way:
    # M = 1e-4 [(l+m+delta) ln(l+m+delta) - (l+delta) ln(l+delta) - (m+delta) ln(m+delta) + delta ln delta]
    l, m, dl = 100.0, 60.0, 15.0

    def xl(x):
        return x * math.log(x)
    hand = 1e-4 * (xl(l + m + dl) - xl(l + dl) - xl(m + dl) + xl(dl))
    a = Segment((0.0, 0.0), (l, 0.0), 10.0, "met5")
    b = Segment((l + dl, 0.0), (l + dl + m, 0.0), 10.0, "met5")
    assert greenhouse.mutual_nh(a, b) == pytest.approx(hand, rel=1e-12, abs=0)
    assert greenhouse.mutual_nh(b, a) == pytest.approx(hand, rel=1e-12, abs=0)
    x = [1.0, 0.0, 0.0]
    assert greenhouse.mutual_neumann_nh([0, 0, 0], x, l, [l + dl, 0, 0], x, m) == pytest.approx(hand, rel=1e-6, abs=0)


def test_perpendicular_pair_is_zero():
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((100.0, 0.0), (100.0, 80.0), 10.0, "met5")
    c = Segment((50.0, 20.0), (50.0, 90.0), 10.0, "met5")
    for p, q in ((a, b), (b, a), (a, c), (c, a)):
        assert greenhouse.mutual_nh(p, q) == 0.0
    assert greenhouse.mutual_neumann_nh([0, 0, 0], [1, 0, 0], 100, [100, 0, 0], [0, 1, 0], 80) == 0.0


@pytest.mark.parametrize("b", [
    Segment((50.0, 0.0), (150.0, 0.0), 10.0, "met5"),
    Segment((150.0, 0.0), (50.0, 0.0), 10.0, "met5"),
    Segment((20.0, 0.0), (60.0, 0.0), 10.0, "met5"),
])
def test_overlapping_collinear_refused(b):
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    with pytest.raises(ModelError):
        greenhouse.mutual_nh(a, b)
    with pytest.raises(ModelError):
        greenhouse.mutual_nh(b, a)


def test_side_by_side_overlap_refused():
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((0.0, 6.0), (100.0, 6.0), 10.0, "met5")
    with pytest.raises(ModelError):
        greenhouse.mutual_nh(a, b)


def test_self_refusals():
    with pytest.raises(ModelError):
        greenhouse.self_l_nh(0.0, 10.0, 1.26)
    with pytest.raises(ModelError):
        greenhouse.self_l_nh(100.0, -10.0, 1.26)
    with pytest.raises(ModelError):
        greenhouse.l_greenhouse_nh([])


def test_unknown_layer_refused():
    with pytest.raises(ModelError, match="met3"):
        greenhouse.l_greenhouse_nh([Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met3")])


def _octagon_turns():
    return [s for s in OctagonSpiral(3, 10, 2, 250).segments() if s.role == "turn"]


def test_octagon_mohan_and_greenhouse_within_20_percent():
    # design review R2: the locked 20% row for the octagon n 3, w 10, s 2, dout 250 um
    g = greenhouse.l_greenhouse_nh(_octagon_turns())
    m = mohan.l_mohan_nh("octagon", 3, 10, 2, 250)
    assert abs(m - g) / g < 0.20


def test_octagon_parallel_pairs_alone_read_low():
    turns = _octagon_turns()
    full = greenhouse.l_greenhouse_nh(turns)
    parallel_only = sum(greenhouse.self_l_nh(s.length_um, s.width_um, greenhouse.thickness_um(s.layer))
                        for s in turns)
    inclined = 0
    for i in range(len(turns)):
        for j in range(i + 1, len(turns)):
            (ux, uy), (vx, vy) = turns[i].unit, turns[j].unit
            cos = ux * vx + uy * vy
            if abs(abs(cos) - 1.0) < 1e-9:
                parallel_only += 2.0 * greenhouse.mutual_nh(turns[i], turns[j])
            elif abs(cos) > 1e-9:
                inclined += 1
    assert inclined > 0
    assert parallel_only < 0.90 * full
