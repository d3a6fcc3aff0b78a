"""Mohan's data-fitted monomial expression for the inductance of a planar spiral.

L = beta dout^a1 w^a2 davg^a3 n^a4 s^a5, L in nH and lengths in um, from
S. S. Mohan et al., *Simple Accurate Expressions for Planar Spiral
Inductances*, IEEE JSSC, October 1999 (that paper is not on this machine; the
coefficients below are the ones that issue 3 of this project quotes from it).
The thesis *High-Q Integrated Inductors on Trenched Silicon Islands*, Table
2-1, reprints the square set; its text prints the second exponent as 0.417
where the quoted value is 0.147. tests/test_mohan_coefficients.py holds these
constants equal to tests/fixtures/mohan_coefficients.csv, which
scripts/extract_mohan_coefficients.py copies out of both texts, and records
that one difference.
"""
from chitank.inductor import ModelError

# (beta, (a1 dout, a2 w, a3 davg, a4 n, a5 s))
COEFFICIENTS = {
    "square": (1.62e-3, (-1.21, -0.147, 2.40, 1.78, -0.030)),
    "octagon": (1.33e-3, (-1.21, -0.163, 2.43, 1.75, -0.049)),
}


def din_um(n, w_um, s_um, dout_um):
    """Inner diameter: dout - 2 n w - 2 (n - 1) s."""
    return dout_um - 2 * n * w_um - 2 * (n - 1) * s_um


def davg_um(n, w_um, s_um, dout_um):
    """Average diameter (dout + din) / 2 (Table 2-1)."""
    return (dout_um + din_um(n, w_um, s_um, dout_um)) / 2.0


def fill_ratio(n, w_um, s_um, dout_um):
    """rho = (dout - din) / (dout + din) (Table 2-1)."""
    din = din_um(n, w_um, s_um, dout_um)
    return (dout_um - din) / (dout_um + din)


def l_mohan_nh(shape, n, w_um, s_um, dout_um):
    """Inductance in nH of a square or octagonal spiral by the monomial expression."""
    if shape not in COEFFICIENTS:
        raise ModelError(f"shape {shape!r}: Mohan's monomial has coefficients for "
                         f"{', '.join(COEFFICIENTS)} only")
    for key, v in (("n", n), ("w", w_um), ("s", s_um), ("dout", dout_um)):
        if not v > 0:
            raise ModelError(f"{key} = {v!r}: the monomial needs a positive value")
    if din_um(n, w_um, s_um, dout_um) <= 0:
        raise ModelError(f"din = {din_um(n, w_um, s_um, dout_um):g} um: the turns do not fit in dout")
    beta, (a1, a2, a3, a4, a5) = COEFFICIENTS[shape]
    return (beta * dout_um ** a1 * w_um ** a2 * davg_um(n, w_um, s_um, dout_um) ** a3
            * n ** a4 * s_um ** a5)
