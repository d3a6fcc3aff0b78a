"""The physical pi model of *High-Q Integrated Inductors on Trenched Silicon
Islands*, Fig. 2-2, built from the spiral's centreline segments:

    A --+-- (Rs + j w Ls) || Cs --+-- B
        |                         |
       Cox/2                     Cox/2
        |                         |
     Rsi || Csi               Rsi || Csi
        |                         |
       SUB                       SUB

Over a slotted shield (chitank.inductor.shield) each port has a second shunt
branch, Cox_shield/2 in series with the shield's resistance, and the substrate
branch keeps the uncovered share of the area.

Ls is Greenhouse's summation over the whole path from A to B (leads, turns and
underpass); Mohan's monomial of the turns is kept beside it as the independent
check (the locked 20% row compares it with Greenhouse's of the turns alone).
Q is Im(Zin) / Re(Zin) with port B and SUB grounded; SRF is the lowest
frequency where Im(Zin) crosses zero.
"""
import cmath
import math
from dataclasses import dataclass, field

from chitank.check.shield import ShieldCheckError, check_shield
from chitank.inductor import ModelError, capacitance, greenhouse, mohan, resistance, substrate
from chitank.inductor import shield as shield_mode

F_DESIGN_HZ = 2.44e9


@dataclass
class PiModel:
    name: str
    ls_nh: float
    cs_f: float
    cox_f: float           # total; Cox/2 at each port
    rsi_ohm: float         # at each port
    csi_f: float           # at each port
    l_mohan_nh: float
    l_turns_greenhouse_nh: float
    rdc_ohm: float
    area_um2: float
    res_corner: str = "nom"
    cap_corner: str = "nom"
    temp_c: float = 27.0
    segments: list = field(default_factory=list, repr=False)
    cox_shield_f: float = 0.0  # shielded mode: total capacitance to the shield
    r_shield_ohm: float = 0.0  # shielded mode: the shield's resistance in each port's branch
    shield_coverage: float = 0.0

    def rs_ohm(self, f_hz):
        return resistance.rs_ohm(self.segments, f_hz, self.res_corner, self.temp_c)

    @property
    def l_disagree_pct(self):
        """|Mohan - Greenhouse| / Greenhouse over the turns, in %."""
        g = self.l_turns_greenhouse_nh
        return 100.0 * abs(self.l_mohan_nh - g) / g

    def series_y(self, f_hz):
        w = 2 * math.pi * f_hz
        return 1.0 / complex(self.rs_ohm(f_hz), w * self.ls_nh * 1e-9) + 1j * w * self.cs_f

    def shunt_y(self, f_hz):
        w = 2 * math.pi * f_hz
        y = 0j
        if self.cox_f > 0 and math.isfinite(self.rsi_ohm):
            z_sub = 1.0 / (1.0 / self.rsi_ohm + 1j * w * self.csi_f)
            y += 1.0 / (1.0 / (1j * w * self.cox_f / 2.0) + z_sub)
        if self.cox_shield_f > 0:
            y += 1.0 / (1.0 / (1j * w * self.cox_shield_f / 2.0) + self.r_shield_ohm)
        return y

    def y_matrix(self, f_hz):
        ys, yp = self.series_y(f_hz), self.shunt_y(f_hz)
        return ((ys + yp, -ys), (-ys, ys + yp))

    def z_in(self, f_hz):
        """Input impedance at A with B grounded."""
        if f_hz <= 0:
            raise ModelError(f"frequency {f_hz!r} Hz: the model is evaluated above DC")
        return 1.0 / (self.series_y(f_hz) + self.shunt_y(f_hz))

    def l_nh(self, f_hz):
        return self.z_in(f_hz).imag / (2 * math.pi * f_hz) * 1e9

    def q(self, f_hz):
        z = self.z_in(f_hz)
        return z.imag / z.real

    def srf_hz(self, f_lo_hz=1e8, f_hi_hz=1e12):
        """Lowest frequency where Im(Zin) goes from positive to negative."""
        f = f_lo_hz
        if self.z_in(f).imag <= 0:
            raise ModelError(f"Im(Zin) is not positive at {f_lo_hz:g} Hz: not an inductor there")
        step = 10 ** 0.01
        while f < f_hi_hz:
            g = f * step
            if self.z_in(g).imag <= 0:
                lo, hi = f, g
                for _ in range(60):
                    mid = math.sqrt(lo * hi)
                    if self.z_in(mid).imag > 0:
                        lo = mid
                    else:
                        hi = mid
                return math.sqrt(lo * hi)
            f = g
        raise ModelError(f"no self-resonance below {f_hi_hz:g} Hz")


def from_segments(name, segments, shape, n, w_um, s_um, dout_um,
                  res_corner="nom", cap_corner="nom", temp_c=27.0, shield=None, coverage=None):
    """The pi model of a spiral from its centreline segments and its parameters;
    over a shield (chitank.primitives.shield.Shield) with the coverage that the
    shield check measured, the shielded mode (chitank.inductor.shield)."""
    segs = list(segments)
    turns = [s for s in segs if s.role == "turn"]
    if not turns:
        raise ModelError(f"{name}: no turn among the segments")
    area = capacitance.metal_area_um2(segs)
    extra = {}
    if shield is None:
        cox, sub_area = capacitance.cox_f(segs, cap_corner), area
    else:
        if coverage is None:
            raise ModelError(f"{name}: a shielded spiral needs the coverage its shield check measured")
        c_shield, cox = shield_mode.split_cox_f(segs, coverage, cap_corner)
        sub_area = area * (1 - coverage)
        extra = dict(cox_shield_f=c_shield, shield_coverage=coverage,
                     r_shield_ohm=2 * shield_mode.r_shield_ohm(shield, coverage, res_corner, temp_c))
    return PiModel(
        name=name,
        ls_nh=greenhouse.l_greenhouse_nh(segs),
        cs_f=capacitance.cs_f(segs, cap_corner),
        cox_f=cox,
        rsi_ohm=substrate.rsi_ohm(sub_area / 2.0) if sub_area > 0 else math.inf,
        csi_f=substrate.csi_f(sub_area / 2.0) if sub_area > 0 else 0.0,
        l_mohan_nh=mohan.l_mohan_nh(shape, n, w_um, s_um, dout_um),
        l_turns_greenhouse_nh=greenhouse.l_greenhouse_nh(turns),
        rdc_ohm=resistance.rdc_ohm(segs, res_corner, temp_c),
        area_um2=area,
        res_corner=res_corner, cap_corner=cap_corner, temp_c=temp_c,
        segments=segs, **extra,
    )


def of_spiral(spiral, res_corner="nom", cap_corner="nom", temp_c=27.0, segments=None, gds=None):
    """The pi model of a generator object (chitank.primitives.spiral), from its
    geometry function or from segments read back from its layout. A spiral
    over a shield needs its built GDS: the shield check judges it there, and a
    shield that fails the check is refused with the check's message."""
    segs = spiral.segments() if segments is None else segments
    shield, coverage = getattr(spiral, "shield", None), None
    if shield is not None:
        if gds is None:
            raise ModelError(f"{spiral.name}: a shielded spiral is modelled from its built GDS, "
                             "which the shield check reads")
        try:
            coverage = check_shield(gds).coverage
        except ShieldCheckError as e:
            raise ModelError(f"{spiral.name}: the shield is refused: {e}") from None
    return from_segments(spiral.name, segs, spiral.shape, spiral.n, spiral.w_um, spiral.s_um,
                         spiral.dout_um, res_corner, cap_corner, temp_c, shield, coverage)
