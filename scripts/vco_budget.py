#!/usr/bin/env python3
"""The VCO's per-corner current budget table (docs/vco.md), from sign-off runs.

    build/venv/bin/python scripts/vco_budget.py PRIMITIVES_SPEC VCO_SPEC [CROSSINGS_SPEC]
    build/venv/bin/python scripts/vco_budget.py --rows VCO_SPEC CROSSINGS_SPEC
    build/venv/bin/python scripts/vco_budget.py --dfdi DFDI_SPEC VCO_SPEC

PRIMITIVES_SPEC is the spec folder of a run of signoff/primitives.toml (gm/Id
tables, the pair benches' gds, bank3 and the varactor at the worst code);
VCO_SPEC one of signoff/vco.toml holding the bias bench (the tail current);
CROSSINGS_SPEC one of signoff/vco_crossings.toml, whose bias benches' figures
are printed after those of VCO_SPEC. --rows prints the bias rows of both
configurations with their least and greatest values; --dfdi the core_dfdi
bench's figures from `signoff sim signoff/vco.toml core_dfdi` (DFDI_SPEC) and the
pushing that the tail path gives with the bias bench's supply sensitivity.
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


def corners(limits="signoff/vco.limits.toml"):
    spec = tomllib.loads(Path(limits).read_text())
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


def row_values(spec):
    """{row: [(where, value)]} of a sign-off run's values.csv."""
    path = spec / "values.csv"
    if not path.is_file():
        raise budget.BudgetError(f"{path}: no such file")
    out = {}
    with path.open() as f:
        for r in csv.DictReader(f):
            try:
                out.setdefault(r["row"], []).append((r["where"], float(r["value"])))
            except (KeyError, ValueError):
                raise budget.BudgetError(f"{path}: a line unparsed: {r}") from None
    return out


def limits(config):
    """{row: 'at most 2.75 mA'} of the bias rows of a configuration and the files it includes."""
    text = tomllib.loads(Path(config).read_text())
    include = text.get("include", [])
    rows = [r for p in ([include] if isinstance(include, str) else include)
            for r in tomllib.loads(Path(p).read_text()).get("spec", [])] + text.get("spec", [])
    out = {}
    for r in rows:
        if r["name"].startswith("bias_"):
            parts = [f"at least {r['min']:g}"] if "min" in r else []
            parts += [f"at most {r['max']:g}"] if "max" in r else []
            out[r["name"]] = " and ".join(parts) + (f" {r['unit']}" if r.get("unit") else "")
    return out


def rows_table(vco, crossings):
    """The bias rows of both configurations: limit, least and greatest with where."""
    runs = ((limits("signoff/vco.toml"), row_values(vco)), (limits("signoff/vco_crossings.toml"), row_values(crossings)))
    names = list(dict.fromkeys([n for lim, _v in runs for n in lim]))

    def span(values):
        if not values:
            return "-"
        lo, hi = min(values, key=lambda v: v[1]), max(values, key=lambda v: v[1])
        return f"{lo[1]:.4g} ({lo[0]}) to {hi[1]:.4g} ({hi[0]})"

    print("| row | limit at the three corners | W1 | limit at the crossings | W2 |")
    print("|---|---|---|---|---|")
    for n in names:
        cells = []
        for lim, values in runs:
            cells += [lim.get(n, "-"), span(values.get(n, [])) if n in lim else "-"]
        print(f"| {n} | " + " | ".join(cells) + " |")


def dfdi_tables(dfdi, vco, row_pct_per_v=15.0):
    """f0, tail and swing of the core_dfdi bench at each corner, then the pushing that the
    tail path gives: supply sensitivity x tail x |df/dItail|, as measured and at the row's limit."""
    names = [c[0] for c in corners()]
    got = {n: budget.figures(dfdi / "core_dfdi" / n / "command.log") for n in names}
    for n in names:
        g = got[n]
        figs = [budget.need(g, k, "core_dfdi") for k in ("f_lo_ghz", "f_hi_ghz", "itail_lo_ma", "itail_hi_ma",
                                                          "vpp_lo_v", "vpp_hi_v", "dfdi_mhz_per_ma")]
        print(f"| {n} | {figs[0]:.4f} | {figs[1]:.4f} | {figs[2]:.3f} and {figs[3]:.3f} | "
              f"{figs[4]:.2f} and {figs[5]:.2f} | {figs[6]:.1f} |")
    print()
    for n in names:
        bias = budget.figures(vco / "bias" / n / "run.log")
        itail = budget.need(bias, "itail_ma", "bias")
        pct = budget.need(bias, "supply_pct_per_v", "bias")
        slope = abs(budget.need(got[n], "dfdi_mhz_per_ma", "core_dfdi"))
        print(f"| {n} | {itail:.3f} | {pct:.2f} | {pct / 100 * itail * slope:.1f} | "
              f"{row_pct_per_v / 100 * itail * slope:.1f} |")


def main(argv):
    if argv[:1] == ["--dfdi"] and len(argv) == 3:
        dfdi_tables(Path(argv[1]), Path(argv[2]))
        return 0
    if argv[:1] == ["--rows"] and len(argv) == 3:
        rows_table(Path(argv[1]), Path(argv[2]))
        return 0
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    prim, vco = (Path(a) for a in argv[:2])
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
    if len(argv) == 3:
        print()
        bench_table(Path(argv[2]), [c[0] for c in corners("signoff/vco_crossings.limits.toml")])
    return 0


BENCH_FIGURES = (
    ("bias", "run.log", ("itail_ma", "idiode_ma", "ivdd_ma", "ivddb_ua", "ratio", "headroom_v",
                         "vdd_drop_pct", "vddb_pct_per_v", "supply_pct_per_v", "off_pct")),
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
