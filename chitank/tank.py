"""Tank coverage arithmetic: the VCO's band per bank code, and whether the codes
cover a frequency band with adjacent codes overlapping.

The tank is differential: the spiral's inductance l_nh between OUTP and OUTN in
parallel with a differential capacitance made of a fixed part, the varactor
pair (from its least to its greatest capacitance over the VTUNE range) and
the switched bank. Bit i of a binary-weighted bank adds 2^i unit capacitances:
c_on_ff each when the bit is on, c_off_ff each when it is off. Code 0 is every
bit off, the least capacitance and the highest band.
"""
import math
from dataclasses import dataclass


class TankError(ValueError):
    """A tank description the arithmetic does not describe."""


def f_res_hz(l_nh, c_ff):
    """1 / (2 pi sqrt(L C))."""
    if not (l_nh > 0 and c_ff > 0):
        raise TankError(f"L = {l_nh!r} nH, C = {c_ff!r} fF: both must be positive")
    return 1.0 / (2 * math.pi * math.sqrt(l_nh * 1e-9 * c_ff * 1e-15))


def c_for_f_ff(l_nh, f_hz):
    """The capacitance that resonates l_nh at f_hz."""
    if not (l_nh > 0 and f_hz > 0):
        raise TankError(f"L = {l_nh!r} nH, f = {f_hz!r} Hz: both must be positive")
    return 1.0 / ((2 * math.pi * f_hz) ** 2 * l_nh * 1e-9) * 1e15


@dataclass(frozen=True)
class Tank:
    l_nh: float
    c_fixed_ff: float
    c_var_min_ff: float
    c_var_max_ff: float
    bits: int
    c_on_ff: float      # one unit's differential capacitance, switch on
    c_off_ff: float     # one unit's differential capacitance, switch off

    def __post_init__(self):
        if not (isinstance(self.bits, int) and 1 <= self.bits <= 8):
            raise TankError(f"bits = {self.bits!r}: 1 to 8")
        if not 0 <= self.c_var_min_ff < self.c_var_max_ff:
            raise TankError("the varactor's least capacitance must lie below its greatest")
        if not 0 <= self.c_off_ff < self.c_on_ff:
            raise TankError("a unit's off capacitance must lie below its on capacitance")
        if self.c_fixed_ff < 0 or self.l_nh <= 0:
            raise TankError("fixed capacitance and L must not be negative")

    def c_bank_ff(self, code):
        if not (isinstance(code, int) and 0 <= code < 2 ** self.bits):
            raise TankError(f"code {code!r}: 0 to {2 ** self.bits - 1}")
        units_on = code
        units_off = 2 ** self.bits - 1 - code
        return units_on * self.c_on_ff + units_off * self.c_off_ff

    def band_hz(self, code):
        """(f_low, f_high) of a code over the varactor's range."""
        c0 = self.c_fixed_ff + self.c_bank_ff(code)
        return f_res_hz(self.l_nh, c0 + self.c_var_max_ff), f_res_hz(self.l_nh, c0 + self.c_var_min_ff)

    def bands_hz(self):
        return [self.band_hz(k) for k in range(2 ** self.bits)]


def coverage(bands_hz, f_lo_hz, f_hi_hz):
    """How the code bands, in code order (code 0 first, the highest), cover
    [f_lo, f_hi]: a dict with
    covered: the union of the bands holds the whole of [f_lo, f_hi];
    ordered: each code's band lies wholly below the previous code's (both edges);
    least_overlap_hz: the least overlap of two adjacent codes' bands, among the
      pairs that reach into [f_lo, f_hi] (negative: a gap between them);
    margin_lo_hz, margin_hi_hz: how far the bands reach past each edge."""
    if not f_lo_hz < f_hi_hz:
        raise TankError("the band's low edge must lie below its high edge")
    if len(bands_hz) < 2:
        raise TankError("fewer than two code bands")
    for lo, hi in bands_hz:
        if not 0 < lo < hi:
            raise TankError(f"a code band ({lo!r}, {hi!r}) is empty or not positive")
    ordered = all(b[0] < a[0] and b[1] < a[1] for a, b in zip(bands_hz, bands_hz[1:]))
    reach = None
    for lo, hi in sorted(bands_hz):
        if lo <= f_lo_hz:
            reach = hi if reach is None else max(reach, hi)
        elif reach is not None and lo <= reach:
            reach = max(reach, hi)
    covered = reach is not None and reach >= f_hi_hz
    pairs = [(a, b) for a, b in zip(bands_hz, bands_hz[1:])
             if max(a[1], b[1]) > f_lo_hz and min(a[0], b[0]) < f_hi_hz]
    least = min((b[1] - a[0] for a, b in pairs), default=math.inf)
    return {"covered": covered, "ordered": ordered, "least_overlap_hz": least,
            "margin_lo_hz": f_lo_hz - min(lo for lo, _hi in bands_hz),
            "margin_hi_hz": max(hi for _lo, hi in bands_hz) - f_hi_hz}
