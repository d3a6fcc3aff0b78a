#!/usr/bin/env python3
"""The VCO's per-corner current budget table (docs/vco.md), from sign-off runs.

    build/venv/bin/python scripts/vco_budget.py PRIMITIVES_SPEC VCO_SPEC

PRIMITIVES_SPEC is the spec folder of a run of signoff/primitives.toml (gm/Id
tables, the pair benches' gds, bank3 and the varactor at the worst code);
VCO_SPEC one of signoff/vco.toml holding the bias bench (the tail current).
"""
import csv
import math
import sys
import tomllib
from pathlib import Path

from chitank import budget
from chitank.vco_spiral import CROWDING, SPIRAL, model

W_N_UM, W_P_UM = 32 * 5.0, 40 * 5.0   # one side of each pair cell of the library
PAIR_ID_MA = 1.5             # the pair benches' current a side
PUSH_TAIL_MHZ_PER_V = 10.0   # the tail path's share of the pushing row's 30 MHz/V
CAP_CORNER = {"nom": "nom", "high": "high", "low": "low"}


def corners():
    spec = tomllib.loads(Path("signoff/vco.limits.toml").read_text())
    return [(c["name"], float(c["temp"]), c.get("res", "nom"), float(c["vdd"])) for c in spec["corner"]]


def spiral_r_ohm(res, temp_c):
    """The spiral's differential parallel R at 2.44 GHz, its series R raised by CROWDING."""
    m = model(res, CAP_CORNER[res], temp_c)
    w = 2 * math.pi * budget.F_HZ
    ys = 1 / complex(m.rs_ohm(budget.F_HZ) * (1 + CROWDING), w * m.ls_nh * 1e-9) + 1j * w * m.cs_f
    return 1 / (ys + m.shunt_y(budget.F_HZ) / 2).real, m.ls_nh


def varactor_slope_ff_per_v(figs):
    """The largest |dC/dVTUNE| between neighbouring points of the varactor bench."""
    pts = []
    k = 0
    while f"vt{k}_v" in figs:
        pts.append((figs[f"vt{k}_v"], figs[f"c_vt{k}_ff"]))
        k += 1
    if len(pts) < 2:
        raise budget.BudgetError("the varactor bench printed fewer than two VTUNE points")
    return max(abs(c1 - c0) / (v1 - v0) for (v0, c0), (v1, c1) in zip(pts, pts[1:]))


def spread(vco):
    """sigma over mean of the tail in the bias bench's mismatch samples (the bias_spread row)."""
    path = vco / "values.csv"
    if not path.is_file():
        raise budget.BudgetError(f"{path}: no such file")
    with path.open() as f:
        rows = [r for r in csv.DictReader(f) if r.get("row") == "bias_spread"]
    if len(rows) != 1:
        raise budget.BudgetError(f"{path}: {len(rows)} rows bias_spread, not one")
    try:
        return float(rows[0]["value"])
    except (KeyError, ValueError):
        raise budget.BudgetError(f"{path}: bias_spread's value unparsed") from None


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    prim, vco = (Path(a) for a in argv)
    rows = {}
    sigma = spread(vco)
    for name, temp_c, res, vdd in corners():
        pn = budget.figures(prim / "pairn" / name / "command.log")
        pp = budget.figures(prim / "pairp" / name / "command.log")
        bank = budget.figures(prim / "bank3" / name / "command.log")
        var = budget.figures(prim / "varactor" / name / "command.log")
        bias = budget.figures(vco / "bias" / name / "run.log")
        r_sp, ls_nh = spiral_r_ohm(res, temp_c)
        c = budget.Corner(
            name=name, temp_c=temp_c, res=res,
            gmid_n=budget.gmid_table(prim / "gmid" / name / "gmid_nfet_lvt.txt"),
            gmid_p=budget.gmid_table(prim / "gmid" / name / "gmid_pfet_lvt.txt"),
            w_n_um=W_N_UM, w_p_um=W_P_UM,
            gds_n_ms_per_ma=budget.need(pn, "gds_ms", "pairn") / PAIR_ID_MA,
            gds_p_ms_per_ma=budget.need(pp, "gds_ms", "pairp") / PAIR_ID_MA,
            r_spiral_ohm=r_sp,
            r_bank_ohm=budget.r_of_q(budget.need(bank, "q_code7", "bank3"), budget.need(bank, "c_code7_ff", "bank3")),
            r_var_ohm=budget.r_of_q(budget.need(var, "q_vt0", "varactor"), budget.need(var, "c_vt0_ff", "varactor")),
        )
        itail = budget.need(bias, "itail_ma", "bias")
        ratio = budget.need(bias, "ratio", "bias")
        k = c.correction()
        gn, gp = c.gm_ms(itail)
        c_tank_ff = 1 / ((2 * math.pi * budget.F_HZ) ** 2 * ls_nh * 1e-9) * 1e15
        kvco = varactor_slope_ff_per_v(var) * budget.F_HZ / (2 * c_tank_ff) / 1e6
        gmid_n = gn / (itail / 2)
        rows[name] = dict(
            itail=itail, idiode=itail / ratio, ivdd=budget.total_ma(itail, ratio), k=k,
            itail_corr=itail * k, ivdd_corr=budget.total_ma(itail, ratio, k=k),
            ivdd_3s=budget.total_ma(itail, ratio, sigma, k), sigma=100 * sigma,
            gm_n=gn, gm_p=gp, r_sp=r_sp, r_bank=c.r_bank_ohm, r_var=c.r_var_ohm, rp=c.rp_ohm(itail),
            gain=c.loop_gain(itail), gain_corr=c.loop_gain(itail * k), vpp=c.swing_vpp(itail),
            least=c.least_tail_ma(), ratio=ratio,
            i_most=budget.ICORE_MAX_MA / ((1 + 1 / ratio) * k),
            kvco=kvco, vddb_limit=100 * PUSH_TAIL_MHZ_PER_V * gmid_n / kvco)
    names = list(rows)
    line = lambda label, key, fmt: print(f"| {label} | " + " | ".join(fmt.format(rows[n][key]) for n in names) + " |")  # noqa: E731
    print(f"spiral {SPIRAL.name}: series R +{CROWDING:.0%} for crowding; bank3 code 7; varactor at VTUNE 0\n")
    print("| figure | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    line("tail, as simulated (mA)", "itail", "{:.3f}")
    line("diode (mA)", "idiode", "{:.4f}")
    line("from VDD, as simulated (mA)", "ivdd", "{:.3f}")
    line("tc factor R(tnom) / R(T)", "k", "{:.4f}")
    line("tail, corrected (mA)", "itail_corr", "{:.3f}")
    line("from VDD, corrected (mA)", "ivdd_corr", "{:.3f}")
    line("sigma over mean of the tail, tt samples (%)", "sigma", "{:.2f}")
    line("from VDD, corrected, with 3 sigma (mA)", "ivdd_3s", "{:.3f}")
    line("gm NMOS pair side (mS)", "gm_n", "{:.2f}")
    line("gm PMOS pair side (mS)", "gm_p", "{:.2f}")
    line("spiral Rp (ohm)", "r_sp", "{:.0f}")
    line("bank loss, code 7 (ohm)", "r_bank", "{:.0f}")
    line("varactor loss, VTUNE 0 (ohm)", "r_var", "{:.0f}")
    line("tank Rp with the pairs' gds (ohm)", "rp", "{:.0f}")
    line("loop gain, as simulated", "gain", "{:.2f}")
    line("loop gain, corrected", "gain_corr", "{:.2f}")
    line("swing (8 / pi) I Rp (Vpp)", "vpp", "{:.2f}")
    line("least tail for loop gain 2 (mA)", "least", "{:.3f}")
    line("most tail for 3 mA from VDD, corrected, no mismatch (mA)", "i_most", "{:.3f}")
    line("steepest varactor tuning (MHz/V)", "kvco", "{:.0f}")
    line("VDDB sensitivity the push share allows (%/V)", "vddb_limit", "{:.1f}")
    print()
    bench_table(vco, names)
    return 0


BENCH_FIGURES = (
    ("bias", "run.log", ("itail_ma", "idiode_ma", "ivdd_ma", "ivddb_ua", "ratio", "vdd_drop_pct",
                         "vddb_pct_per_v", "off_pct")),
    ("bias", "post.log", ("tc_factor", "itail_corr_ma", "ivdd_corr_ma")),
    ("bias_ramp", "run.log", ("itail_dc_ma", "itail_end_ma", "err_pct")),
    ("bias_powerup", "run.log", ("itail_dc_ma", "itail_200ns_ma", "dev_pct")),
)


def bench_table(vco, names):
    """The bias benches' figures at each corner, as they printed them."""
    print("| bench | figure | " + " | ".join(names) + " |")
    print("|---|---|" + "---|" * len(names))
    for bench, log, figs in BENCH_FIGURES:
        got = {n: budget.figures(vco / bench / n / log) for n in names}
        for fig in figs:
            print(f"| {bench} | {fig} | " + " | ".join(f"{budget.need(got[n], fig, bench):.4g}" for n in names)
                  + " |")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except budget.BudgetError as e:
        print(f"vco_budget: {e}", file=sys.stderr)
        sys.exit(1)
