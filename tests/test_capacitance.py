"""chitank.inductor.capacitance: Cs by Eq. 2-6 of *High-Q Integrated Inductors
on Trenched Silicon Islands* (Sec. 2.2.3) with the crossings counted here from
the segments, Cox from the kit's area coefficients, and the exposed edge that
carries the fringe."""
import pytest

from chitank import stack
from chitank.geometry import Segment
from chitank.inductor import ModelError, capacitance
from chitank.primitives.spiral import SquareSpiral

AF = 1e-18


def _segs():
    return SquareSpiral(3, 10, 2, 250).segments()


def _hand_crossings(segs):
    """Manhattan crossings of the met4 underpass with met5 segments, strictly
    inside both: a perpendicular met5 segment whose fixed coordinate lies
    inside the underpass's span and whose span holds the underpass's line."""
    under = [s for s in segs if s.layer == "met4"]
    assert len(under) == 1
    u = under[0]
    (ux0, uy0), (ux1, uy1) = u.start, u.end
    count = 0
    for s in segs:
        if s.layer != "met5":
            continue
        (x0, y0), (x1, y1) = s.start, s.end
        if uy0 == uy1 and x0 == x1:      # horizontal underpass, vertical turn
            if min(ux0, ux1) < x0 < max(ux0, ux1) and min(y0, y1) < uy0 < max(y0, y1):
                count += 1
        elif ux0 == ux1 and y0 == y1:    # vertical underpass, horizontal turn
            if min(uy0, uy1) < y0 < max(uy0, uy1) and min(x0, x1) < ux0 < max(x0, x1):
                count += 1
    return count


def test_crossings_by_hand():
    segs = _segs()
    # the underpass runs west from the inner end (-96, -84) to the via at (-132, -84) and
    # crosses the turns at x = -108 and x = -120; the outermost turn's west side is at -120
    # and the via lies outside it, so the n = 3 spiral has 2 crossings (n - 1)
    assert _hand_crossings(segs) == 2
    got = capacitance.underpass_crossings(segs)
    assert len(got) == 2
    assert sorted(t.start[0] for t, _u, _a in got) == [-120.0, -108.0]
    for _t, _u, area in got:
        assert area == pytest.approx(100.0, rel=1e-12, abs=0)  # w^2 at right angles


@pytest.mark.parametrize("corner", ["nom", "low", "high"])
def test_cs_eq_2_6(corner):
    segs = _segs()
    w = 10.0
    hand = _hand_crossings(segs) * w * w * stack.caps(corner)["met5_met4_overlap"] * AF
    assert capacitance.cs_f(segs, corner) == pytest.approx(hand, rel=1e-12, abs=0)
    if corner == "nom":
        assert hand == pytest.approx(2 * 100 * 68.33e-18, rel=1e-12, abs=0)


def test_crossing_at_45_degrees_takes_w_w_over_sin():
    top = Segment((-50.0, -50.0), (50.0, 50.0), 10.0, "met5")
    under = Segment((0.0, -40.0), (0.0, 40.0), 8.0, "met4")
    got = capacitance.underpass_crossings([top, under])
    assert len(got) == 1
    assert got[0][2] == pytest.approx(10.0 * 8.0 * 2 ** 0.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("corner", ["nom", "low", "high"])
def test_cox_without_fringe(corner):
    segs = _segs()
    k = stack.caps(corner)
    met5_um2 = sum(s.width_um * s.length_um for s in segs if s.layer == "met5")
    met4_um2 = sum(s.width_um * s.length_um for s in segs if s.layer == "met4")
    overlap_um2 = _hand_crossings(segs) * 10.0 * 10.0
    assert met4_um2 == 360.0 and overlap_um2 == 200.0
    hand = (met5_um2 * k["met5_area"] + (met4_um2 - overlap_um2) * k["met4_area"]) * AF
    assert capacitance.cox_f(segs, corner, fringe=False) == pytest.approx(hand, rel=1e-12, abs=0)
    assert capacitance.metal_area_um2(segs) == pytest.approx(met5_um2 + met4_um2, rel=1e-12, abs=0)


def test_cox_fringe_adds():
    segs = _segs()
    assert capacitance.cox_f(segs) > capacitance.cox_f(segs, fringe=False)


def test_cox_corners():
    segs = _segs()
    hi = capacitance.cox_f(segs, "high")
    nom = capacitance.cox_f(segs, "nom")
    lo = capacitance.cox_f(segs, "low")
    assert hi > nom > lo
    assert capacitance.cs_f(segs, "high") > capacitance.cs_f(segs, "nom") > capacitance.cs_f(segs, "low")


def test_unknown_cap_corner_refused():
    with pytest.raises(stack.StackError):
        capacitance.cox_f(_segs(), "typ")
    with pytest.raises(stack.StackError):
        capacitance.cs_f(_segs(), "typ")


def test_lone_segment_exposes_both_edges():
    s = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    assert capacitance.exposed_edge_um(s, [s]) == pytest.approx(200.0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_two_parallel_segments_2um_apart_expose_outer_edges(order):
    # w 10, centres 12 apart: 2 um between the edges, far less than met5's height
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((0.0, 12.0), (100.0, 12.0), 10.0, "met5")
    segs = [a, b] if order == 0 else [b, a]
    assert capacitance.exposed_edge_um(a, segs) == pytest.approx(100.0, abs=1e-9)
    assert capacitance.exposed_edge_um(b, segs) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_partly_facing_segments(order):
    # b runs from x = 30 to 130 beside a (0 to 100): 70 um of each inner edge is shielded
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((130.0, 12.0), (30.0, 12.0), 10.0, "met5")
    segs = [a, b] if order == 0 else [b, a]
    assert capacitance.exposed_edge_um(a, segs) == pytest.approx(130.0, abs=1e-9)
    assert capacitance.exposed_edge_um(b, segs) == pytest.approx(130.0, abs=1e-9)


def test_far_segments_expose_both_edges():
    # 20 um between the edges: more than met5's height above the substrate (5.37 um)
    assert stack.heights_um()["met5"][0] < 20.0
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((0.0, 30.0), (100.0, 30.0), 10.0, "met5")
    assert capacitance.exposed_edge_um(a, [a, b]) == pytest.approx(200.0, abs=1e-9)
    assert capacitance.exposed_edge_um(b, [b, a]) == pytest.approx(200.0, abs=1e-9)


@pytest.mark.parametrize("gap_um, exposed_um", [(4.0, 100.0), (7.0, 200.0)])
def test_shield_reaches_the_layer_height(gap_um, exposed_um):
    # met5's bottom is 5.37 um above the substrate: a 4 um gap shields the inner edge, 7 um does not
    assert 4.0 < stack.heights_um()["met5"][0] < 7.0
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((0.0, 10.0 + gap_um), (100.0, 10.0 + gap_um), 10.0, "met5")
    assert capacitance.exposed_edge_um(a, [a, b]) == pytest.approx(exposed_um, abs=1e-9)
    assert capacitance.exposed_edge_um(b, [b, a]) == pytest.approx(exposed_um, abs=1e-9)


def test_other_layer_does_not_shield():
    a = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    b = Segment((0.0, 12.0), (100.0, 12.0), 10.0, "met4")
    assert capacitance.exposed_edge_um(a, [a, b]) == pytest.approx(200.0, abs=1e-9)


def test_cox_refuses_other_layers_and_cs_needs_an_underpass():
    lone = [Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")]
    with pytest.raises(ModelError):
        capacitance.cs_f(lone)
    mixed = _segs() + [Segment((0.0, 0.0), (10.0, 0.0), 10.0, "met3")]
    with pytest.raises(ModelError):
        capacitance.cox_f(mixed)


def test_cox_of_a_loop_with_no_underpass():
    loop = [Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5"), Segment((100.0, 0.0), (100.0, 100.0), 10.0, "met5")]
    k = stack.caps("nom")
    assert capacitance.cox_f(loop, fringe=False) == pytest.approx(2000.0 * k["met5_area"] * 1e-18, rel=1e-12, abs=0)
