"""Substrate branch Rsi, Csi scaled by area from a reference pad, Eqs. 2-7 to
2-9 of *High-Q Integrated Inductors on Trenched Silicon Islands*, Sec. 2.2.3:

    Zpad = Rpad + 1 / (j w Cpad)            (2-7)
    Rsi  = Rpad  x pad area / inductor area (2-8)
    Csi  = Cpad  x inductor area / pad area (2-9)

No measured pad exists on this flow, so the reference pad is stated and
computed, and its constants are assumptions, not kit data:
- substrate resistivity 10 ohm cm: the thesis's CMOS-grade substrate (Sec. 3.1,
  10-20 ohm cm; Fig. 2-6 takes 10 ohm cm), and the conductivity of 10 S/m that
  *Through-Silicon-Via Inductor: Is It Real or Just a Fantasy?* (Sec. 3.1) calls
  normal for digital applications;
- relative permittivity of silicon 11.9;
- a 100 um square pad, whose Rpad is the spreading resistance of a disc of equal
  area on a half-space, rho / (4 r), and whose Cpad follows from Rpad Cpad =
  rho eps (the substrate's dielectric relaxation time, which holds for any
  electrode shape in a uniform medium).
The inductor area is its metal footprint, half of it at each port (Fig. 2-2).
"""
import math

from chitank.inductor import ModelError

RHO_SUB_OHM_M = 0.10        # 10 ohm cm
EPS_R_SI = 11.9
EPS0_F_PER_M = 8.8541878128e-12
PAD_SIDE_UM = 100.0


def pad_r_ohm(side_um=PAD_SIDE_UM, rho_ohm_m=RHO_SUB_OHM_M):
    """Spreading resistance of a square pad: rho / (4 r) with r of the equal-area disc."""
    if side_um <= 0 or rho_ohm_m <= 0:
        raise ModelError("pad side and substrate resistivity must be positive")
    r_m = side_um * 1e-6 / math.sqrt(math.pi)
    return rho_ohm_m / (4 * r_m)


def pad_c_f(side_um=PAD_SIDE_UM, rho_ohm_m=RHO_SUB_OHM_M):
    """Cpad from Rpad Cpad = rho eps0 eps_r."""
    return rho_ohm_m * EPS0_F_PER_M * EPS_R_SI / pad_r_ohm(side_um, rho_ohm_m)


def rsi_ohm(area_um2, side_um=PAD_SIDE_UM, rho_ohm_m=RHO_SUB_OHM_M):
    """Eq. 2-8."""
    if area_um2 <= 0:
        raise ModelError(f"inductor area {area_um2!r} um2 is not positive")
    return pad_r_ohm(side_um, rho_ohm_m) * side_um ** 2 / area_um2


def csi_f(area_um2, side_um=PAD_SIDE_UM, rho_ohm_m=RHO_SUB_OHM_M):
    """Eq. 2-9."""
    if area_um2 <= 0:
        raise ModelError(f"inductor area {area_um2!r} um2 is not positive")
    return pad_c_f(side_um, rho_ohm_m) * area_um2 / side_um ** 2
