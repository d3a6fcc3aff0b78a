"""chitank.inductor.pi: the pi model of Fig. 2-2 of *High-Q Integrated Inductors
on Trenched Silicon Islands*, checked by an ngspice ac run of the subckt that
writers.subckt_pi writes, and its SRF against a hand value."""
import dataclasses
import math
import re
import shutil

import pytest

from chitank.inductor import ModelError, pi, writers
from spicerun import run_ngspice
from chitank.primitives.spiral import SquareSpiral

F_HZ = 2.44e9
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"




def value_of(out, name):
    """The one value that ngspice printed as 'name = value'."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*" + NUMBER + r"\s*$", out, re.M)
    assert len(found) == 1, f"{name}: {len(found)} values in\n{out}"
    return float(found[0])


@pytest.fixture(scope="module")
def model():
    return pi.of_spiral(SquareSpiral(3, 10, 2, 250))


def test_l_and_q_by_ngspice(model, tmp_path):
    deck = tmp_path / "pi_ac.sp"
    deck.write_text(
        "* pi model of SquareSpiral(3, 10, 2, 250): Zin at A, B and SUB grounded\n"
        + writers.subckt_pi(model, F_HZ, name="LPI")
        + "X1 a 0 0 LPI\n"
        "I1 0 a dc 0 ac 1\n"
        ".control\n"
        "set numdgt=12\n"
        f"ac lin 1 {F_HZ:.6g} {F_HZ:.6g}\n"
        f"print imag(v(a))/(2*pi*{F_HZ:.6g}) imag(v(a))/real(v(a))\n"
        ".endc\n"
        ".end\n")
    out = run_ngspice(deck)
    l_h = value_of(out, f"imag(v(a))/(2*pi*{F_HZ:.6g})")
    q = value_of(out, "imag(v(a))/real(v(a))")
    assert l_h * 1e9 == pytest.approx(model.l_nh(F_HZ), rel=0.02, abs=0)
    assert q == pytest.approx(model.q(F_HZ), rel=0.02, abs=0)
    # not a constant: L above Ls (the capacitances), Q of a few
    assert model.l_nh(F_HZ) > model.ls_nh
    assert 2 < q < 15


def test_srf_by_ngspice(model, tmp_path):
    # an independent search: ngspice's ac sweep and its own crossing of Im(Zin) = 0
    srf = model.srf_hz()
    deck = tmp_path / "pi_srf.sp"
    deck.write_text(
        "* pi model of SquareSpiral(3, 10, 2, 250): where Im(Zin) crosses zero\n"
        + writers.subckt_pi(model, srf, name="LPI")
        + "X1 a 0 0 LPI\n"
        "I1 0 a dc 0 ac 1\n"
        ".control\n"
        f"ac lin 401 {0.8 * srf:.9g} {1.2 * srf:.9g}\n"
        "let zi = imag(v(a))\n"
        "meas ac fsrf when zi=0 cross=1\n"
        ".endc\n"
        ".end\n")
    out = run_ngspice(deck)
    assert value_of(out, "fsrf") == pytest.approx(srf, rel=2e-3, abs=0)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception):
        run_ngspice(tmp_path / "any.sp")


def test_srf_is_where_im_z_changes_sign(model):
    srf = model.srf_hz()
    assert model.z_in(0.99 * srf).imag > 0
    assert model.z_in(1.01 * srf).imag < 0
    # lowest crossing: inductive all the way up from 0.1 GHz
    f = 1e8
    while f < 0.99 * srf:
        assert model.z_in(f).imag > 0
        f *= 1.05


def _hand_srf_hz(m):
    c = m.cs_f + m.cox_f / 2
    return 1 / (2 * math.pi * math.sqrt(m.ls_nh * 1e-9 * c))


def test_srf_hand_value_with_substrate_shorted(model):
    # the hand value's own circuit: Ls with Cs plus Cox/2 at A, Rsi shorted to ground
    shorted = dataclasses.replace(model, rsi_ohm=1e-9)
    assert shorted.srf_hz() == pytest.approx(_hand_srf_hz(model), rel=0.02, abs=0)


@pytest.mark.xfail(reason="the hand value ignores the substrate, and the model's substrate is not "
                          "negligible: Rsi = 333 ohm at each port against 1/(w Cox/2) of about 110 ohm "
                          "near 11.9 GHz, so Cox/2 reaches ground through the substrate and the "
                          "model's SRF (11.9 GHz) is 1.75 times the hand value (6.8 GHz); with Rsi "
                          "shorted the model agrees with it to 0.2%", strict=True)
def test_srf_against_hand_value(model):
    assert model.srf_hz() == pytest.approx(_hand_srf_hz(model), rel=0.25, abs=0)


def test_srf_refused_above_resonance(model):
    with pytest.raises(ModelError):
        model.srf_hz(f_lo_hz=1.5 * model.srf_hz())


def test_z_in_refuses_dc(model):
    with pytest.raises(ModelError):
        model.z_in(0.0)


def _bare(l_mohan_nh, l_turns_greenhouse_nh):
    return pi.PiModel(name="bare", ls_nh=4.0, cs_f=1e-14, cox_f=2e-13, rsi_ohm=300.0, csi_f=3e-14,
                      l_mohan_nh=l_mohan_nh, l_turns_greenhouse_nh=l_turns_greenhouse_nh,
                      rdc_ohm=7.0, area_um2=26620.0)


@pytest.mark.parametrize("m, g", [(4.4, 4.0), (3.6, 4.0), (5.0, 4.0), (4.0, 5.0)])
def test_l_disagree_pct_both_orders(m, g):
    assert _bare(m, g).l_disagree_pct == pytest.approx(abs(m - g) / g * 100, rel=1e-12, abs=0)


def test_l_disagree_pct_is_over_greenhouse():
    # 10% above and 10% below Greenhouse both read 10; over Mohan they would read 9.1 and 11.1
    assert _bare(4.4, 4.0).l_disagree_pct == pytest.approx(10.0, rel=1e-12, abs=0)
    assert _bare(3.6, 4.0).l_disagree_pct == pytest.approx(10.0, rel=1e-12, abs=0)


def test_model_parts(model):
    segs = SquareSpiral(3, 10, 2, 250).segments()
    from chitank.inductor import greenhouse, mohan
    assert model.ls_nh == pytest.approx(greenhouse.l_greenhouse_nh(segs), rel=1e-12, abs=0)
    turns = [s for s in segs if s.role == "turn"]
    assert model.l_turns_greenhouse_nh == pytest.approx(greenhouse.l_greenhouse_nh(turns), rel=1e-12, abs=0)
    assert model.l_mohan_nh == pytest.approx(mohan.l_mohan_nh("square", 3, 10, 2, 250), rel=1e-12, abs=0)
    # the leads and underpass add to the turns' inductance
    assert model.ls_nh > model.l_turns_greenhouse_nh
    assert model.rdc_ohm == pytest.approx(model.rs_ohm(0.0), rel=1e-12, abs=0)
