#!/usr/bin/env python3
"""The tank's coverage study (second review, case 4): which bank (bits, unit
capacitance) covers 2.40 to 2.48 GHz at every corner, with the spiral's L scaled
by 1 - e, 1 and 1 + e, adjacent codes overlapping. Prints Markdown tables;
docs/tank.md holds them as printed.

Inputs are of three kinds, each row says which: the model's (chitank.inductor on
the chosen spiral's geometry function; the shield's coverage as the shield check
measured it on the built 250 um shield), the bank's as measured (one unit's
differential C with its switch on and off at each corner: the 3-bit bank's over
7, read from the bank3 bench's logs of a sign-off run, the folder given as the
argument), and
stated assumptions (devices, loads, routing, the varactor until it is built).
The MIM's capacitance per area at each corner (the kit's, read by command) is
printed beside them.

A bank is the measured unit scaled by a factor (its MIM area and its switch
width together, so that its on and off C scale alike) in 2^bits - 1 copies.
For the chosen bank it then finds the least on/off ratio of a unit at which the
coverage still holds: the ratio the coverage needs (the bank benches' row).

    build/venv/bin/python scripts/coverage_study.py build/signoff/primitives/spec/bank3
"""
import re
import sys
from pathlib import Path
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
UNIT = {}                        # {corner: (c_on_ff, c_off_ff)} of one unit, filled by main()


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


UNITS_IN_BANK3 = 7


def read_unit(bank3_dir):
    """{corner: (c_on_ff, c_off_ff)} of one unit: the 3-bit bank's greatest and
    least C (codes 7 and 0: its 7 units all on, all off) over 7, from the bank3
    bench's command.log of each corner."""
    out = {}
    for corner, _capc in CORNERS:
        log = Path(bank3_dir) / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"no bank3 log for corner {corner}: {log}")
        figs = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", log.read_text(), re.M))
        try:
            out[corner] = (float(figs["c_code7_ff"]) / UNITS_IN_BANK3, float(figs["c_code0_ff"]) / UNITS_IN_BANK3)
        except KeyError as e:
            raise SystemExit(f"{log}: no {e.args[0]}") from None
    return out


def tanks(bits, scale, c_pad_ff, ratio=None):
    """{(corner, L factor): Tank} for a bank of bits made of the measured unit scaled
    by scale, with a fixed MIM pad c_pad (scaled by the MIM's corner). With ratio,
    each unit's off C is its on C over ratio instead of the measured one."""
    out = {}
    ca_nom = mim_ca_ff_um2("nom")
    for corner, capc in CORNERS:
        m = spiral_model(capc)
        k_mim = mim_ca_ff_um2(capc) / ca_nom
        c_on, c_off = UNIT[corner]
        if ratio is not None:
            c_off = c_on / ratio
        c_fixed = (c_spiral_diff_ff(m) + C_DEVICES_FF * DEVICE_FACTOR[corner] + C_LOADS_FF + C_ROUTING_FF
                   + c_pad_ff * k_mim)
        for lf in (1 - E_L, 1.0, 1 + E_L):
            out[(corner, lf)] = Tank(m.ls_nh * lf, c_fixed, C_VAR_MIN_FF * VAR_FACTOR[corner],
                                     C_VAR_MAX_FF * VAR_FACTOR[corner], bits, scale * c_on, scale * c_off)
    return out


def worst(bits, scale, c_pad, ratio=None):
    """The least of every case's margins and overlaps (Hz); positive covers all."""
    least = float("inf")
    for t in tanks(bits, scale, c_pad, ratio).values():
        cv = coverage(t.bands_hz(), F_LO_HZ, F_HI_HZ)
        if not cv["ordered"]:
            return -float("inf")
        least = min(least, cv["margin_lo_hz"], cv["margin_hi_hz"], cv["least_overlap_hz"])
    return least


def search(bits):
    best = None
    for scale in [x * 0.05 for x in range(6, 41)]:
        for c_pad in [x * 10.0 for x in range(0, 121)]:
            w = worst(bits, scale, c_pad)
            if best is None or w > best[0]:
                best = (w, scale, c_pad)
    return best


def ratio_needed(bits, scale, c_pad):
    """The least on/off ratio of a unit (1.5 to 8, in steps of 0.05) at which the
    chosen bank still covers every case; None when none does."""
    for r100 in range(150, 801, 5):
        if worst(bits, scale, c_pad, r100 / 100.0) >= 0:
            return r100 / 100.0
    return None


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    UNIT.update(read_unit(argv[0]))
    m = spiral_model("nom")
    print(f"spiral {SPIRAL.name}: Ls {m.ls_nh:.4g} nH (Greenhouse, A to B), Q {m.q(2.44e9):.3g} at 2.44 GHz, "
          f"SRF {m.srf_hz() / 1e9:.3g} GHz; differential shunt {c_spiral_diff_ff(m):.4g} fF; "
          f"C for 2.44 GHz {c_for_f_ff(m.ls_nh, 2.44e9):.4g} fF")
    print("MIM ca (fF/um2): " + ", ".join(f"{c} {mim_ca_ff_um2(c):.4g}" for c in ("low", "nom", "high")))
    print("measured unit (bank3 over 7), differential C on / off (fF): "
          + ", ".join(f"{c} {UNIT[c][0]:.4g} / {UNIT[c][1]:.4g} (ratio {UNIT[c][0] / UNIT[c][1]:.3g})"
                      for c, _ in CORNERS))
    print()
    results = {}
    for bits in (3, 4):
        results[bits] = search(bits)
        w, scale, c_pad = results[bits]
        need_k = ratio_needed(bits, scale, c_pad) if w >= 0 else None
        print(f"bits {bits}: best unit scale {scale:.2f} (unit on C {scale * UNIT['tt'][0]:.4g} fF at tt), "
              f"fixed MIM pad {c_pad:g} fF, least margin or overlap over all cases {w / 1e6:.1f} MHz "
              f"({'covers' if w >= 0 else 'does not cover'}); ratio the coverage needs: "
              f"{need_k if need_k is not None else 'none'}")
    chosen = 3 if results[3][0] >= 0 else 4
    w, scale, c_pad = results[chosen]
    need = ratio_needed(chosen, scale, c_pad)
    print()
    print(f"## chosen: {chosen} bits, unit scale {scale:.2f}, pad {c_pad:g} fF; "
          f"ratio the coverage needs: {need if need is not None else 'none found'}")
    print()
    print("| corner | L (nH) | code | band low (GHz) | band high (GHz) | overlap with next code (MHz) |")
    print("|---|---|---|---|---|---|")
    for (corner, lf), t in tanks(chosen, scale, c_pad).items():
        bands = t.bands_hz()
        for k, (lo, hi) in enumerate(bands):
            ov = f"{(bands[k + 1][1] - lo) / 1e6:.1f}" if k + 1 < len(bands) else "-"
            print(f"| {corner} | {t.l_nh:.4g} | {k} | {lo / 1e9:.4f} | {hi / 1e9:.4f} | {ov} |")
    print()
    print("| corner | L (nH) | covered | least overlap (MHz) | margin below 2.40 (MHz) | margin above 2.48 (MHz) | fmax/fmin |")
    print("|---|---|---|---|---|---|---|")
    for (corner, lf), t in tanks(chosen, scale, c_pad).items():
        bands = t.bands_hz()
        cv = coverage(bands, F_LO_HZ, F_HI_HZ)
        fr = max(h for _l, h in bands) / min(l for l, _h in bands)
        print(f"| {corner} | {t.l_nh:.4g} | {'yes' if cv['covered'] else 'no'} | {cv['least_overlap_hz'] / 1e6:.1f} "
              f"| {cv['margin_lo_hz'] / 1e6:.1f} | {cv['margin_hi_hz'] / 1e6:.1f} | {fr:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
