"""Series resistance with skin effect, *High-Q Integrated Inductors on Trenched
Silicon Islands*, Sec. 2.2.1, Eqs. 2-1 to 2-5.

The spiral's met5 is a coplanar strip with a distant ground, which the thesis
treats as an isolated strip (Sec. 2.2.1, the text before Eq. 2-5), so each
segment takes Eq. 2-5:

    R = sqrt( (l / (sigma w t))^2 + (k l / (2 sigma delta (w + t)))^2 )

whose first term is the DC resistance of Eq. 2-1 and whose second is Eq. 2-2's
high-frequency resistance, which grows as 1/delta = sqrt(f). The thesis gives
k as a correction factor that depends on w and t but no value for it; k = 1
here (K_CORRECTION). The resistivity is the kit's sheet resistance at the run's
resistor corner and temperature times the metal's thickness (chitank.stack),
and the permeability is mu0. Vias and the kit's width bias dw are left out.
"""
import math

from chitank import stack
from chitank.inductor import ModelError

MU0_H_PER_M = 4e-7 * math.pi
K_CORRECTION = 1.0


def skin_depth_um(rho_ohm_m, f_hz):
    """delta = sqrt(rho / (pi mu0 f)), in um; infinite at DC."""
    if rho_ohm_m <= 0:
        raise ModelError(f"resistivity {rho_ohm_m!r} ohm m is not positive")
    if f_hz < 0:
        raise ModelError(f"frequency {f_hz!r} Hz is negative")
    if f_hz == 0:
        return math.inf
    return math.sqrt(rho_ohm_m / (math.pi * MU0_H_PER_M * f_hz)) * 1e6


def strip_r_ohm(l_um, w_um, t_um, rho_ohm_m, f_hz, k=K_CORRECTION):
    """Eq. 2-5 for one straight strip."""
    if not (l_um > 0 and w_um > 0 and t_um > 0):
        raise ModelError(f"strip l = {l_um!r}, w = {w_um!r}, t = {t_um!r} um: all must be positive")
    sigma = 1.0 / rho_ohm_m
    l, w, t = l_um * 1e-6, w_um * 1e-6, t_um * 1e-6
    r_dc = l / (sigma * w * t)
    delta_um = skin_depth_um(rho_ohm_m, f_hz)
    if math.isinf(delta_um):
        return r_dc
    r_hf = k * l / (2 * sigma * delta_um * 1e-6 * (w + t))
    return math.hypot(r_dc, r_hf)


def resistivity_ohm_m(layer, res_corner, temp_c):
    """Sheet resistance at the corner and temperature times the layer's thickness."""
    try:
        rsh = stack.sheet_at_ohm_sq(layer, res_corner, temp_c)
        return rsh * stack.layer_height_um(layer)[1] * 1e-6
    except stack.StackError as e:
        raise ModelError(str(e)) from None


def rs_ohm(segments, f_hz, res_corner="nom", temp_c=27.0):
    """Series resistance (ohm) of a chain of segments at f_hz."""
    total = 0.0
    for seg in segments:
        rho = resistivity_ohm_m(seg.layer, res_corner, temp_c)
        total += strip_r_ohm(seg.length_um, seg.width_um, stack.layer_height_um(seg.layer)[1], rho, f_hz)
    return total


def rdc_ohm(segments, res_corner="nom", temp_c=27.0):
    """DC resistance: the sum of rsh l / w over the segments."""
    return rs_ohm(segments, 0.0, res_corner, temp_c)
