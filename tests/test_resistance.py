"""chitank.inductor.resistance: Eq. 2-5 of *High-Q Integrated Inductors on
Trenched Silicon Islands* (Sec. 2.2.1) against hand values: the DC limit of
Eq. 2-1, the sqrt(f) law of Eq. 2-2 and the skin depth."""
import math

import pytest

from chitank import stack
from chitank.inductor import ModelError, resistance
from chitank.primitives.spiral import SquareSpiral

RHO_M5 = 0.0275 * 1.26e-6  # ohm m: met5 sheet 0.0275 ohm/sq (kit, nominal) times 1.26 um


def test_met5_resistivity_from_the_kit():
    tc1, tc2, tref = stack.temperature_coefficients("met5")
    rsh = stack.sheet_ohm_sq("met5", "nom")
    t_um = stack.heights_um()["met5"][1]
    assert resistance.resistivity_ohm_m("met5", "nom", tref) == pytest.approx(rsh * t_um * 1e-6, rel=1e-12, abs=0)
    assert resistance.resistivity_ohm_m("met5", "nom", tref) == pytest.approx(RHO_M5, rel=1e-12, abs=0)


def test_dc_is_rho_l_over_w_t():
    l, w, t = 240.0, 10.0, 1.26
    got = resistance.strip_r_ohm(l, w, t, RHO_M5, 0.0)
    assert got == pytest.approx(RHO_M5 * (l * 1e-6) / (w * 1e-6 * t * 1e-6), rel=1e-12, abs=0)
    # 0.0275 ohm/sq, 24 squares
    assert got == pytest.approx(0.0275 * 24, rel=1e-12, abs=0)


# 1e13 Hz and above: at 1e12 Hz a 10 um x 1.26 um met5 strip has R_hf / R_dc of only
# about 6, and R(4f) / R(f) = 2 sqrt(1 - 3 / (4 + 4 (R_hf/R_dc)^2)) = 1.979 is still 1% short of 2
@pytest.mark.parametrize("f_hz", [1e13, 4e13])
def test_high_frequency_sqrt_f_law(f_hz):
    l, w, t = 240.0, 10.0, 1.26
    delta_um = resistance.skin_depth_um(RHO_M5, f_hz)
    assert delta_um < t / 20  # delta << t
    ratio = resistance.strip_r_ohm(l, w, t, RHO_M5, 4 * f_hz) / resistance.strip_r_ohm(l, w, t, RHO_M5, f_hz)
    assert ratio == pytest.approx(2.0, rel=0.01, abs=0)


def test_eq_2_5_by_hand_at_2g44():
    f = 2.44e9
    l, w, t = 240e-6, 10e-6, 1.26e-6
    sigma = 1 / RHO_M5
    delta = 503.2921 * math.sqrt(RHO_M5 / f)  # m; 1/sqrt(pi mu0) = 503.2921
    r_dc = l / (sigma * w * t)
    r_hf = l / (2 * sigma * delta * (w + t))
    hand = math.sqrt(r_dc ** 2 + r_hf ** 2)
    assert resistance.strip_r_ohm(240.0, 10.0, 1.26, RHO_M5, f) == pytest.approx(hand, rel=1e-5, abs=0)


def test_skin_depth_met5_at_2g44():
    # delta = 503.29 sqrt(rho / f) m for mu_r = 1
    hand_um = 503.2921 * math.sqrt(RHO_M5 / 2.44e9) * 1e6
    assert resistance.skin_depth_um(RHO_M5, 2.44e9) == pytest.approx(hand_um, rel=1e-6, abs=0)
    assert 1.85 < hand_um < 1.95  # about 1.90 um, above the metal's thickness 1.26 um


def test_skin_depth_refusals():
    assert math.isinf(resistance.skin_depth_um(RHO_M5, 0.0))
    with pytest.raises(ModelError):
        resistance.skin_depth_um(RHO_M5, -1.0)
    with pytest.raises(ModelError):
        resistance.skin_depth_um(0.0, 1e9)


def _segs():
    return SquareSpiral(3, 10, 2, 250).segments()


def _hand_rdc(segs, temp_c):
    total = 0.0
    for s in segs:
        tc1, tc2, tref = stack.temperature_coefficients(s.layer)
        dt = temp_c - tref
        rsh = stack.sheet_ohm_sq(s.layer, "nom") * (1 + tc1 * dt + tc2 * dt * dt)
        total += rsh * s.length_um / s.width_um
    return total


def test_spiral_dc_is_sum_of_squares():
    segs = _segs()
    assert sorted({s.layer for s in segs}) == ["met4", "met5"]
    tref = stack.temperature_coefficients("met5")[2]
    assert stack.temperature_coefficients("met4")[2] == tref
    # at the kit's tref the sheet resistance is the kit's parameter itself
    plain = sum(stack.sheet_ohm_sq(s.layer, "nom") * s.length_um / s.width_um for s in segs)
    assert resistance.rs_ohm(segs, 0.0, "nom", tref) == pytest.approx(plain, rel=1e-12, abs=0)
    assert resistance.rdc_ohm(segs, "nom", tref) == pytest.approx(plain, rel=1e-12, abs=0)
    # at 27 C with the kit's tc1, tc2
    assert resistance.rs_ohm(segs, 0.0) == pytest.approx(_hand_rdc(segs, 27.0), rel=1e-12, abs=0)
    # the underpass is met4 (0.046 ohm/sq at tref): 36 um / 10 um = 3.6 squares
    under = [s for s in segs if s.layer == "met4"]
    assert len(under) == 1 and under[0].length_um == 36.0
    assert resistance.rs_ohm(under, 0.0, "nom", tref) == pytest.approx(0.046 * 3.6, rel=1e-12, abs=0)


def test_rs_grows_with_frequency():
    segs = _segs()
    r0 = resistance.rs_ohm(segs, 0.0)
    r1 = resistance.rs_ohm(segs, 2.44e9)
    r2 = resistance.rs_ohm(segs, 10e9)
    assert r0 < r1 < r2


@pytest.mark.parametrize("f_hz", [0.0, 2.44e9])
def test_res_corners_and_temperature(f_hz):
    segs = _segs()
    hi = resistance.rs_ohm(segs, f_hz, "high")
    nom = resistance.rs_ohm(segs, f_hz, "nom")
    lo = resistance.rs_ohm(segs, f_hz, "low")
    assert hi > nom > lo
    hot = resistance.rs_ohm(segs, f_hz, "nom", 100.0)
    assert hot > nom
    # DC scales with the sheet resistance: high / low = 0.032 / 0.022 on met5
    if f_hz == 0.0:
        met5 = [s for s in segs if s.layer == "met5"]
        assert resistance.rs_ohm(met5, 0.0, "high") / resistance.rs_ohm(met5, 0.0, "low") == \
            pytest.approx(0.032 / 0.022, rel=1e-9, abs=0)


def test_unknown_corner_refused():
    with pytest.raises(ModelError, match="resistor corner"):
        resistance.rs_ohm(_segs(), 2.44e9, "typ")


def test_unknown_layer_refused():
    from chitank.geometry import Segment
    with pytest.raises(ModelError, match="met3"):
        resistance.rs_ohm([Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met3")], 2.44e9)


def test_strip_refusals():
    with pytest.raises(ModelError):
        resistance.strip_r_ohm(0.0, 10.0, 1.26, RHO_M5, 1e9)
    with pytest.raises(ModelError):
        resistance.strip_r_ohm(100.0, -10.0, 1.26, RHO_M5, 1e9)
