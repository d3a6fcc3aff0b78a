"""chitank.tank: the tank's resonance, the bank's capacitance per code and the
coverage of a band by the codes' bands."""
import math

import pytest

from chitank.tank import Tank, TankError, c_for_f_ff, coverage, f_res_hz

GHZ = 1e9


def test_resonance_by_hand():
    # 2 nH with 2 pF: 1 / (2 pi sqrt(4e-21)) = 2.5165 GHz
    assert f_res_hz(2.0, 2000.0) == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-21)), rel=1e-12)
    assert f_res_hz(2.0, 2000.0) == pytest.approx(2.5165e9, rel=1e-4)
    assert c_for_f_ff(2.0, f_res_hz(2.0, 2000.0)) == pytest.approx(2000.0, rel=1e-12)


@pytest.mark.parametrize("l_nh, c_ff", [(0, 1000), (2, 0), (-1, 1000)])
def test_resonance_refuses(l_nh, c_ff):
    with pytest.raises(TankError):
        f_res_hz(l_nh, c_ff)


def tank(**kw):
    args = dict(l_nh=2.7, c_fixed_ff=800.0, c_var_min_ff=150.0, c_var_max_ff=300.0, bits=3,
                c_on_ff=120.0, c_off_ff=30.0)
    args.update(kw)
    return Tank(**args)


def test_code_zero_is_the_least_capacitance():
    t = tank()
    caps = [t.c_bank_ff(k) for k in range(8)]
    assert caps[0] == 7 * 30.0 and caps[7] == 7 * 120.0
    assert caps == sorted(caps)
    assert caps[5] == 5 * 120.0 + 2 * 30.0


def test_bands_fall_with_the_code():
    bands = tank().bands_hz()
    assert all(b[1] < a[1] and b[0] < a[0] for a, b in zip(bands, bands[1:]))


@pytest.mark.parametrize("kw", [dict(bits=0), dict(bits=9), dict(bits=2.5), dict(c_var_min_ff=300.0),
                                dict(c_off_ff=120.0), dict(c_fixed_ff=-1.0)])
def test_tank_refuses(kw):
    with pytest.raises(TankError):
        tank(**kw)


def test_code_out_of_range_refused():
    with pytest.raises(TankError):
        tank().c_bank_ff(8)


def bands(*pairs):
    return [(lo * GHZ, hi * GHZ) for lo, hi in pairs]


def test_covered_with_overlaps():
    cv = coverage(bands((2.46, 2.52), (2.43, 2.47), (2.38, 2.44)), 2.40e9, 2.48e9)
    assert cv["covered"] and cv["ordered"]
    assert cv["least_overlap_hz"] == pytest.approx(0.01e9)  # 2.44 - 2.43 and 2.47 - 2.46: both 10 MHz
    assert cv["margin_lo_hz"] == pytest.approx(0.02e9) and cv["margin_hi_hz"] == pytest.approx(0.04e9)


@pytest.mark.parametrize("order", [0, 1])
def test_least_overlap_in_either_place(order):
    # overlaps of 30 and 5 MHz, the small one first or second
    a = bands((2.47, 2.55), (2.42, 2.50), (2.36, 2.425))   # 30 then 5
    b = bands((2.47, 2.55), (2.42, 2.475), (2.36, 2.45))   # 5 then 30
    cv = coverage([a, b][order], 2.40e9, 2.48e9)
    assert cv["least_overlap_hz"] == pytest.approx(5e6)
    assert cv["covered"]


def test_gap_just_past_the_limit():
    touching = bands((2.44, 2.50), (2.38, 2.44))
    gap = bands((2.440001, 2.50), (2.38, 2.44))
    assert coverage(touching, 2.40e9, 2.48e9)["covered"]
    cv = coverage(gap, 2.40e9, 2.48e9)
    assert not cv["covered"] and cv["least_overlap_hz"] == pytest.approx(-1e3)


@pytest.mark.parametrize("edge", ["lo", "hi"])
def test_short_at_either_edge(edge):
    b = bands((2.45, 2.48), (2.40, 2.46))
    if edge == "lo":
        b = bands((2.45, 2.48), (2.401, 2.46))
        cv = coverage(b, 2.40e9, 2.48e9)
        assert not cv["covered"] and cv["margin_lo_hz"] == pytest.approx(-1e6)
    else:
        b = bands((2.45, 2.479), (2.40, 2.46))
        cv = coverage(b, 2.40e9, 2.48e9)
        assert not cv["covered"] and cv["margin_hi_hz"] == pytest.approx(-1e6)


def test_out_of_order_reported():
    cv = coverage(bands((2.38, 2.44), (2.43, 2.50)), 2.40e9, 2.48e9)
    assert not cv["ordered"]


@pytest.mark.parametrize("bad", [[], bands((2.4, 2.5)), bands((2.5, 2.4), (2.3, 2.45)), [(0, 1e9), (2e9, 3e9)]])
def test_garbled_bands_refused(bad):
    with pytest.raises(TankError):
        coverage(bad, 2.40e9, 2.48e9)


def test_band_edges_reversed_refused():
    with pytest.raises(TankError):
        coverage(bands((2.46, 2.52), (2.38, 2.47)), 2.48e9, 2.40e9)
