#!/usr/bin/env python3
"""The tank's coverage study (second review, case 4): which bank (bits, unit
capacitance) covers 2.40 to 2.48 GHz at every corner, with the spiral's L scaled
by 1 - e, 1 and 1 + e, adjacent codes overlapping. Prints Markdown tables;
docs/tank.md holds them as printed.

Inputs are of three kinds, each row says which: the model's (chitank.inductor on
the chosen spiral's geometry function; the shield's coverage as the shield check
measured it on the built 250 um shield), the kit's (the MIM's capacitance per
area at each capacitance corner, read by command), and stated assumptions
(devices, loads, routing, the varactor until it is built, the bank unit's off
capacitance until the bank bench measures it).

    build/venv/bin/python scripts/coverage_study.py
"""
import re
import sys
from functools import lru_cache

from chitank import stack
from chitank.inductor import pi
from chitank.primitives.shield import Shield
from chitank.primitives.spiral import OctagonSpiral
from chitank.tank import Tank, c_for_f_ff, coverage

F_LO_HZ, F_HI_HZ = 2.40e9, 2.48e9
E_L = 0.05                       # the model's stated error of L with its leads (plan: 5% until stated)
SPIRAL = OctagonSpiral(3, 15, 2, 250, shield="met1")
SHIELD_COVERAGE = 0.7348         # shield check on spiral_*_n3_w10_s2_d250_pgs (same 250 um shield), run M2
CORNERS = (("tt", "nom"), ("ss", "high"), ("ff", "low"))   # signoff's corners and their cap corner
# stated assumptions (differential capacitance, fF), scaled per corner as the factors say
C_DEVICES_FF = 75.0              # both cross-coupled pairs and the tail's drains, differential
DEVICE_FACTOR = {"tt": 1.0, "ss": 1.15, "ff": 0.85}
C_LOADS_FF = 25.0                # 50 fF on each output (the benches' load), differential
C_ROUTING_FF = 20.0
C_VAR_MIN_FF, C_VAR_MAX_FF = 150.0, 300.0   # varactor pair over VTUNE 0 to 1.8 V, until built
VAR_FACTOR = {"tt": 1.0, "ss": 1.10, "ff": 0.90}
OFF_RATIO = 0.25                 # a unit's off capacitance over its on capacitance, until measured


@lru_cache(maxsize=None)
def mim_ca_ff_um2(cap_corner):
    """sw_cap_mim_ca of the kit at the capacitance corner (F/um2 in the kit), in fF/um2 (corner_factor 1)."""
    path = stack._continuous_dir() / f"parameters_cap_{cap_corner}.spice"
    m = re.search(r"^\.param\s+sw_cap_mim_ca\s*=\s*\{\s*([-\d.eE+]+)\s*\+\s*corner_factor\s*\*\s*([-\d.eE+]+)\s*\}",
                  path.read_text(), re.M)
    if not m:
        raise SystemExit(f"sw_cap_mim_ca not found in {path}")
    return (float(m.group(1)) + float(m.group(2))) * 1e15


@lru_cache(maxsize=None)
def spiral_model(cap_corner):
    return pi.from_segments(SPIRAL.name, SPIRAL.segments(), SPIRAL.shape, SPIRAL.n, SPIRAL.w_um,
                            SPIRAL.s_um, SPIRAL.dout_um, "nom", cap_corner, 27.0,
                            Shield(SPIRAL.dout_um), SHIELD_COVERAGE)


def c_spiral_diff_ff(m):
    """The spiral's shunt capacitance seen differentially (a quarter of the total to
    ground, half on each side, the two sides in series) plus Cs."""
    return (m.cox_f + m.cox_shield_f) / 4 * 1e15 + m.cs_f * 1e15


def tanks(bits, c_on_nom_ff, c_pad_ff):
    """{(corner, L factor): Tank} for a bank of bits with unit c_on (nominal MIM) and a
    fixed MIM pad c_pad (also scaled by the MIM's corner)."""
    out = {}
    ca_nom = mim_ca_ff_um2("nom")
    for corner, capc in CORNERS:
        m = spiral_model(capc)
        k_mim = mim_ca_ff_um2(capc) / ca_nom
        c_fixed = (c_spiral_diff_ff(m) + C_DEVICES_FF * DEVICE_FACTOR[corner] + C_LOADS_FF + C_ROUTING_FF
                   + c_pad_ff * k_mim)
        for lf in (1 - E_L, 1.0, 1 + E_L):
            out[(corner, lf)] = Tank(m.ls_nh * lf, c_fixed, C_VAR_MIN_FF * VAR_FACTOR[corner],
                                     C_VAR_MAX_FF * VAR_FACTOR[corner], bits, c_on_nom_ff * k_mim,
                                     OFF_RATIO * c_on_nom_ff * k_mim)
    return out


def worst(bits, c_on, c_pad):
    """The least of every case's margins and overlaps (Hz); positive covers all."""
    least = float("inf")
    for t in tanks(bits, c_on, c_pad).values():
        cv = coverage(t.bands_hz(), F_LO_HZ, F_HI_HZ)
        if not cv["ordered"]:
            return -float("inf")
        least = min(least, cv["margin_lo_hz"], cv["margin_hi_hz"], cv["least_overlap_hz"])
    return least


def search(bits):
    best = None
    for c_on in [x * 5.0 for x in range(4, 81)]:
        for c_pad in [x * 10.0 for x in range(0, 121)]:
            w = worst(bits, c_on, c_pad)
            if best is None or w > best[0]:
                best = (w, c_on, c_pad)
    return best


def main():
    m = spiral_model("nom")
    print(f"spiral {SPIRAL.name}: Ls {m.ls_nh:.4g} nH (Greenhouse, A to B), Q {m.q(2.44e9):.3g} at 2.44 GHz, "
          f"SRF {m.srf_hz() / 1e9:.3g} GHz; differential shunt {c_spiral_diff_ff(m):.4g} fF; "
          f"C for 2.44 GHz {c_for_f_ff(m.ls_nh, 2.44e9):.4g} fF")
    print(f"MIM ca (fF/um2): " + ", ".join(f"{c} {mim_ca_ff_um2(c):.4g}" for c in ("low", "nom", "high")))
    print()
    results = {}
    for bits in (3, 4):
        results[bits] = search(bits)
        w, c_on, c_pad = results[bits]
        print(f"bits {bits}: best unit c_on {c_on:g} fF (differential, nominal MIM), fixed MIM pad {c_pad:g} fF, "
              f"least margin or overlap over all cases {w / 1e6:.1f} MHz ({'covers' if w >= 0 else 'does not cover'})")
    chosen = 3 if results[3][0] >= 0 else 4
    w, c_on, c_pad = results[chosen]
    print()
    print(f"## chosen: {chosen} bits, unit {c_on:g} fF, pad {c_pad:g} fF")
    print()
    print("| corner | L (nH) | code | band low (GHz) | band high (GHz) | overlap with next code (MHz) |")
    print("|---|---|---|---|---|---|")
    for (corner, lf), t in tanks(chosen, c_on, c_pad).items():
        bands = t.bands_hz()
        for k, (lo, hi) in enumerate(bands):
            ov = f"{(bands[k + 1][1] - lo) / 1e6:.1f}" if k + 1 < len(bands) else "-"
            print(f"| {corner} | {t.l_nh:.4g} | {k} | {lo / 1e9:.4f} | {hi / 1e9:.4f} | {ov} |")
    print()
    print("| corner | L (nH) | covered | least overlap (MHz) | margin below 2.40 (MHz) | margin above 2.48 (MHz) | fmax/fmin |")
    print("|---|---|---|---|---|---|---|")
    for (corner, lf), t in tanks(chosen, c_on, c_pad).items():
        bands = t.bands_hz()
        cv = coverage(bands, F_LO_HZ, F_HI_HZ)
        fr = max(h for _l, h in bands) / min(l for l, _h in bands)
        print(f"| {corner} | {t.l_nh:.4g} | {'yes' if cv['covered'] else 'no'} | {cv['least_overlap_hz'] / 1e6:.1f} "
              f"| {cv['margin_lo_hz'] / 1e6:.1f} | {cv['margin_hi_hz'] / 1e6:.1f} | {fr:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
