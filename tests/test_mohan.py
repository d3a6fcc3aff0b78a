"""chitank.inductor.mohan: the monomial expression written out term by term in the test.

The coefficients are the square and octagonal sets of the data-fitted monomial
of S. S. Mohan et al., *Simple Accurate Expressions for Planar Spiral
Inductances*, IEEE JSSC, October 1999, as issue 3 of this project quotes them
(the paper is not on this machine). Each product below is written out with its
numbers, so that an exponent put on the wrong quantity, a swapped set or a
wrong diameter shows."""
import pytest

from chitank.inductor import ModelError, mohan
from chitank.primitives.spiral import OctagonSpiral, SquareSpiral


def test_square_n3_by_hand():
    # SquareSpiral(3, 10, 2, 250): din = 250 - 2*3*10 - 2*2*2 = 182 um, davg = (250 + 182)/2 = 216 um
    sp = SquareSpiral(3, 10, 2, 250)
    assert sp.din_um == 182
    assert mohan.din_um(3, 10, 2, 250) == 182
    assert mohan.davg_um(3, 10, 2, 250) == 216
    assert mohan.fill_ratio(3, 10, 2, 250) == pytest.approx(68 / 432, rel=1e-12, abs=0)
    # L = 1.62e-3 dout^-1.21 w^-0.147 davg^2.40 n^1.78 s^-0.030 (nH, um)
    hand = 1.62e-3 * 250 ** -1.21 * 10 ** -0.147 * 216 ** 2.40 * 3 ** 1.78 * 2 ** -0.030
    got = mohan.l_mohan_nh(sp.shape, sp.n, sp.w_um, sp.s_um, sp.dout_um)
    assert got == pytest.approx(hand, rel=1e-9, abs=0)
    assert 3.9 < hand < 4.2  # about 4.02 nH


def test_octagon_n3_by_hand():
    sp = OctagonSpiral(3, 10, 2, 250)
    # L = 1.33e-3 dout^-1.21 w^-0.163 davg^2.43 n^1.75 s^-0.049 (nH, um), davg = 216 um
    hand = 1.33e-3 * 250 ** -1.21 * 10 ** -0.163 * 216 ** 2.43 * 3 ** 1.75 * 2 ** -0.049
    got = mohan.l_mohan_nh(sp.shape, sp.n, sp.w_um, sp.s_um, sp.dout_um)
    assert got == pytest.approx(hand, rel=1e-9, abs=0)


def test_octagon_and_square_differ():
    # same parameters, the two sets must not be swapped: the octagon reads lower
    sq = mohan.l_mohan_nh("square", 3, 10, 2, 250)
    oc = mohan.l_mohan_nh("octagon", 3, 10, 2, 250)
    assert oc < sq
    assert oc / sq == pytest.approx(
        (1.33e-3 * 10 ** -0.163 * 216 ** 2.43 * 3 ** 1.75 * 2 ** -0.049)
        / (1.62e-3 * 10 ** -0.147 * 216 ** 2.40 * 3 ** 1.78 * 2 ** -0.030), rel=1e-9, abs=0)


def test_round_refused():
    with pytest.raises(ModelError, match="round"):
        mohan.l_mohan_nh("round", 3, 10, 2, 250)


@pytest.mark.parametrize("n, w_um, s_um, dout_um", [
    (3, 50, 2, 250),       # din = 250 - 300 - 8 < 0
    (2, 61.5, 2, 250),     # din = 250 - 246 - 4 = 0
])
def test_din_not_positive_refused(n, w_um, s_um, dout_um):
    assert mohan.din_um(n, w_um, s_um, dout_um) <= 0
    with pytest.raises(ModelError, match="din"):
        mohan.l_mohan_nh("square", n, w_um, s_um, dout_um)


@pytest.mark.parametrize("n, w_um, s_um, dout_um", [
    (0, 10, 2, 250),
    (3, -10, 2, 250),
    (3, 10, -2, 250),
    (3, 10, 0, 250),
    (3, 10, 2, -250),
    (3, float("nan"), 2, 250),
])
def test_garbled_parameters_refused(n, w_um, s_um, dout_um):
    with pytest.raises(ModelError):
        mohan.l_mohan_nh("square", n, w_um, s_um, dout_um)
