"""chitank.inductor.substrate: the reference pad and its area scaling, Eqs. 2-7
to 2-9 of *High-Q Integrated Inductors on Trenched Silicon Islands*, Sec. 2.2.3,
against hand values."""
import math

import pytest

from chitank.inductor import ModelError, substrate

RHO_OHM_M = 0.10            # 10 ohm cm
EPS_SI_F_PER_M = 11.9 * 8.8541878128e-12


@pytest.mark.parametrize("area_um2", [1.0, 13310.0, 62500.0, 1e6])
def test_relaxation_time_for_any_area(area_um2):
    tau = substrate.rsi_ohm(area_um2) * substrate.csi_f(area_um2)
    assert tau == pytest.approx(RHO_OHM_M * EPS_SI_F_PER_M, rel=1e-12, abs=0)
    assert tau == pytest.approx(1.0537e-11, rel=1e-4, abs=0)  # about 10.5 ps


def test_pad_by_hand():
    # 100 um square pad: disc of equal area r = 100 um / sqrt(pi) = 56.42 um, R = rho / (4 r)
    r_m = 100e-6 / math.sqrt(math.pi)
    assert substrate.pad_r_ohm() == pytest.approx(RHO_OHM_M / (4 * r_m), rel=1e-12, abs=0)
    assert substrate.pad_r_ohm() == pytest.approx(443.1, rel=1e-3, abs=0)
    assert substrate.pad_c_f() == pytest.approx(RHO_OHM_M * EPS_SI_F_PER_M / (RHO_OHM_M / (4 * r_m)), rel=1e-12, abs=0)
    # Rsi of an area equal to the pad's is the pad's
    assert substrate.rsi_ohm(1e4) == pytest.approx(substrate.pad_r_ohm(), rel=1e-12, abs=0)
    assert substrate.csi_f(1e4) == pytest.approx(substrate.pad_c_f(), rel=1e-12, abs=0)


@pytest.mark.parametrize("area_um2", [5000.0, 13310.0])
def test_area_doubling(area_um2):
    assert substrate.rsi_ohm(2 * area_um2) == pytest.approx(substrate.rsi_ohm(area_um2) / 2, rel=1e-12, abs=0)
    assert substrate.csi_f(2 * area_um2) == pytest.approx(substrate.csi_f(area_um2) * 2, rel=1e-12, abs=0)
    # and the other way
    assert substrate.rsi_ohm(area_um2 / 2) == pytest.approx(substrate.rsi_ohm(area_um2) * 2, rel=1e-12, abs=0)
    assert substrate.csi_f(area_um2 / 2) == pytest.approx(substrate.csi_f(area_um2) / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("area_um2", [0.0, -100.0])
def test_area_not_positive_refused(area_um2):
    with pytest.raises(ModelError):
        substrate.rsi_ohm(area_um2)
    with pytest.raises(ModelError):
        substrate.csi_f(area_um2)


def test_pad_refusals():
    with pytest.raises(ModelError):
        substrate.pad_r_ohm(0.0)
    with pytest.raises(ModelError):
        substrate.pad_r_ohm(100.0, 0.0)
