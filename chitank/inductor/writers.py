"""Writers of the pi model: the full pi subckt, the series branch alone for
substitution into an extraction, a table of L, Q against frequency with the
SRF, and a Touchstone .s2p. Each output says that chitank.inductor wrote it.

Rs is frequency dependent (Eq. 2-5) and a SPICE resistor is not: the subckts
carry Rs at one stated frequency, f_hz (2.44 GHz unless told), in their header.
"""
import math

from chitank.inductor import ModelError

MIN_SECTIONS = 4


def _fmt(x):
    return f"{x:.12g}"


def _header(model, what, f_hz):
    return (f"* {model.name}: {what}\n"
            f"* written by chitank.inductor.writers; Rs at {f_hz / 1e9:g} GHz, resistor corner "
            f"{model.res_corner}, capacitance corner {model.cap_corner}, {model.temp_c:g} C\n"
            f"* Ls {_fmt(model.ls_nh)} nH (Greenhouse, A to B), Mohan {_fmt(model.l_mohan_nh)} nH (turns)\n")


def subckt_pi(model, f_hz, name=None):
    """Full pi model (Fig. 2-2): .subckt NAME A B SUB."""
    name = name or f"{model.name}_pi"
    rs = model.rs_ohm(f_hz)
    return (_header(model, "pi model of Fig. 2-2", f_hz)
            + f".subckt {name} A B SUB\n"
            f"RS A m {_fmt(rs)}\n"
            f"LS m B {_fmt(model.ls_nh)}n\n"
            f"CS A B {_fmt(model.cs_f)}\n"
            + (f"COXA A xa {_fmt(model.cox_f / 2)}\n"
               f"RSIA xa SUB {_fmt(model.rsi_ohm)}\n"
               f"CSIA xa SUB {_fmt(model.csi_f)}\n"
               f"COXB B xb {_fmt(model.cox_f / 2)}\n"
               f"RSIB xb SUB {_fmt(model.rsi_ohm)}\n"
               f"CSIB xb SUB {_fmt(model.csi_f)}\n" if model.cox_f > 0 and math.isfinite(model.rsi_ohm) else "")
            + (f"* shielded mode: the branch to the grounded shield (coverage {model.shield_coverage:.4g})\n"
               f"COXSA A sa {_fmt(model.cox_shield_f / 2)}\n"
               f"RSHA sa SUB {_fmt(model.r_shield_ohm)}\n"
               f"COXSB B sb {_fmt(model.cox_shield_f / 2)}\n"
               f"RSHB sb SUB {_fmt(model.r_shield_ohm)}\n" if model.cox_shield_f > 0 else "")
            + ".ends\n")


def subckt_series(model, f_hz, sections=MIN_SECTIONS, name=None):
    """The series branch alone, Rs and Ls in equal sections, Cs from A to B:
    .subckt NAME A B N1 .. N(sections-1); the inner nodes are ports so that a
    driver can spread an extraction's shunt capacitance over them."""
    if not isinstance(sections, int) or sections < MIN_SECTIONS:
        raise ModelError(f"sections = {sections!r}: at least {MIN_SECTIONS} (second review, case 2)")
    name = name or f"{model.name}_series"
    rs = model.rs_ohm(f_hz) / sections
    ls = model.ls_nh / sections
    inner = [f"N{k}" for k in range(1, sections)]
    nodes = ["A"] + inner + ["B"]
    lines = [_header(model, f"series branch in {sections} sections", f_hz),
             f".subckt {name} A B {' '.join(inner)}\n"]
    for k in range(sections):
        lines.append(f"RS{k + 1} {nodes[k]} m{k + 1} {_fmt(rs)}\n")
        lines.append(f"LS{k + 1} m{k + 1} {nodes[k + 1]} {_fmt(ls)}n\n")
    lines.append(f"CS A B {_fmt(model.cs_f)}\n.ends\n")
    return "".join(lines)


def table(model, freqs_hz):
    """L (nH) and Q against frequency, then the SRF, as text."""
    rows = [f"# {model.name}: L and Q of the pi model, B and SUB grounded (chitank.inductor.writers)",
            "# f_ghz  l_nh  q  rs_ohm"]
    for f in freqs_hz:
        rows.append(f"{f / 1e9:.4g} {model.l_nh(f):.5g} {model.q(f):.5g} {model.rs_ohm(f):.5g}")
    rows.append(f"# srf_ghz = {model.srf_hz() / 1e9:.5g}")
    return "\n".join(rows) + "\n"


def s_params(model, f_hz, z0_ohm=50.0):
    """2x2 S matrix of the pi (SUB grounded) at f_hz, reference z0."""
    (y11, y12), (y21, y22) = model.y_matrix(f_hz)
    a11, a12, a21, a22 = 1 - z0_ohm * y11, -z0_ohm * y12, -z0_ohm * y21, 1 - z0_ohm * y22
    b11, b12, b21, b22 = 1 + z0_ohm * y11, z0_ohm * y12, z0_ohm * y21, 1 + z0_ohm * y22
    det = b11 * b22 - b12 * b21
    i11, i12, i21, i22 = b22 / det, -b12 / det, -b21 / det, b11 / det
    return ((a11 * i11 + a12 * i21, a11 * i12 + a12 * i22),
            (a21 * i11 + a22 * i21, a21 * i12 + a22 * i22))


def touchstone(model, freqs_hz, z0_ohm=50.0):
    """Touchstone 1.0 .s2p, real and imaginary parts, frequencies in GHz."""
    lines = [f"! {model.name}: pi model of chitank.inductor, SUB grounded",
             "! written by chitank.inductor.writers",
             f"# GHZ S RI R {z0_ohm:g}"]
    for f in freqs_hz:
        (s11, s12), (s21, s22) = s_params(model, f, z0_ohm)
        vals = " ".join(f"{v.real:.9g} {v.imag:.9g}" for v in (s11, s21, s12, s22))
        lines.append(f"{f / 1e9:.9g} {vals}")
    return "\n".join(lines) + "\n"


def log_freqs_hz(f_lo_hz, f_hi_hz, per_decade=20):
    """Frequencies spaced evenly on a log scale, both ends included."""
    if not (0 < f_lo_hz < f_hi_hz):
        raise ModelError("frequency range must be 0 < lo < hi")
    count = max(2, int(round(math.log10(f_hi_hz / f_lo_hz) * per_decade)) + 1)
    r = (f_hi_hz / f_lo_hz) ** (1.0 / (count - 1))
    return [f_lo_hz * r ** k for k in range(count)]
