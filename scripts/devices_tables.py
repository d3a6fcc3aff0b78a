"""Print the tables of docs/devices.md from a signoff run's bench outputs.

Reads the figures that the benches printed ("name = value" lines of each
run's command.log) under a spec folder of `signoff run` or `signoff sim`:

    build/venv/bin/python scripts/devices_tables.py SPEC_DIR [STD_SPEC_DIR]
    build/venv/bin/python scripts/devices_tables.py --bias SPEC_DIR

SPEC_DIR is build/signoff/primitives/spec after `signoff run
signoff/primitives.toml` (benches pairn, pairp, gmid, varactor, mirror);
STD_SPEC_DIR, if given, is the spec folder of `signoff sim
signoff/primitives.toml gmidstd` (the standard-Vt devices for comparison). A
bench folder, corner or figure missing is an error: nothing is left blank.
With --bias it prints the bias devices' table alone (benches res and pnp).
"""
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
_LINE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def figures(run_dir):
    """{name: value} of one run's command.log; an unparsed line is an error."""
    log = Path(run_dir) / "command.log"
    if not log.is_file():
        raise SystemExit(f"devices_tables: {log} is missing")
    out = {}
    for line in log.read_text().splitlines():
        if not line.strip():
            continue
        m = _LINE.match(line.strip())
        if not m:
            raise SystemExit(f"devices_tables: unparsed line in {log}: {line!r}")
        out[m.group(1)] = float(m.group(2))
    return out


def by_corner(spec, bench):
    return {c: figures(Path(spec) / bench / c) for c in CORNERS}


def get(figs, name, where):
    if name not in figs:
        raise SystemExit(f"devices_tables: no {name} in {where}")
    return figs[name]


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(out)


def pairs(spec):
    rows = []
    for bench in ("pairn", "pairp"):
        f = by_corner(spec, bench)
        for key, unit in (("g_diff_ms", "mS"), ("c_diff_ff", "fF"), ("gm_ms", "mS"), ("gds_ms", "mS"),
                          ("id_ma", "mA"), ("headroom_v", "V")):
            if key == "headroom_v" and bench == "pairn":
                continue
            rows.append([bench, key] + [f"{get(f[c], key, bench + '/' + c):.4g}" for c in CORNERS] + [unit])
    return table(["bench", "figure"] + list(CORNERS) + ["unit"], rows)


def gmid(spec, bench, prefix, points):
    f = by_corner(spec, bench)
    rows = []
    for p in points:
        tag = p.replace(".", "p")
        rows.append([p] + [f"{get(f[c], f'{prefix}_gmid_at_{tag}ua_um', bench + '/' + c):.3g}" for c in CORNERS]
                    + [f"{get(f[c], f'{prefix}_vgs_at_{tag}ua_um', bench + '/' + c):.3f}" for c in CORNERS])
    return table(["Id/W (uA/um)"] + [f"gm/Id {c} (1/V)" for c in CORNERS] + [f"VGS {c} (V)" for c in CORNERS],
                 rows)


def varactor(spec):
    f = by_corner(spec, "varactor")
    k, rows = 0, []
    while f"vt{k}_v" in f["tt"]:
        rows.append([f"{get(f['tt'], f'vt{k}_v', 'varactor/tt'):.3f}"]
                    + [f"{get(f[c], f'c_vt{k}_ff', 'varactor/' + c):.1f}" for c in CORNERS]
                    + [f"{get(f[c], f'q_vt{k}', 'varactor/' + c):.1f}" for c in CORNERS])
        k += 1
    if not rows:
        raise SystemExit("devices_tables: no VTUNE points in varactor/tt")
    summary = table(["figure"] + list(CORNERS),
                    [[key] + [f"{get(f[c], key, 'varactor/' + c):.4g}" for c in CORNERS]
                     for key in ("vcm_v", "c_min_ff", "c_max_ff", "c_range_ff", "c_ratio", "q_min")])
    note = ("VTUNE is stepped from 0 to each corner's VDD in the same number of points; the first column is "
            "tt's VTUNE (V), point k of ss and ff lies at k / (points - 1) of their VDD.")
    return summary + "\n\n" + note + "\n\n" + table(
        ["VTUNE at tt (V)"] + [f"C {c} (fF)" for c in CORNERS] + [f"Q {c}" for c in CORNERS], rows)


def mirror(spec):
    f = by_corner(spec, "mirror")
    keys = ("ratio", "iout_ma", "iin_ma", "vsd_in_v", "vsd_out_v", "ratio_matched", "w_ratio", "vsd_95_v")
    main = table(["figure"] + list(CORNERS), [[k] + [f"{get(f[c], k, 'mirror/' + c):.4g}" for c in CORNERS]
                                              for k in keys])
    samples = sorted((int(p.name.rsplit("_", 1)[1]), p) for p in (Path(spec) / "mirror").glob("tt_sample_*"))
    if not samples:
        raise SystemExit("devices_tables: no mismatch samples in mirror/")
    ratios = [get(figures(p), "ratio", p.name) for _k, p in samples]
    mean = sum(ratios) / len(ratios)
    sigma = (sum((r - mean) ** 2 for r in ratios) / (len(ratios) - 1)) ** 0.5
    rows = [[str(k), f"{r:.5f}"] for (k, _p), r in zip(samples, ratios)]
    rows += [["mean", f"{mean:.5f}"], ["sigma (n - 1)", f"{sigma:.5f}"], ["sigma / mean", f"{sigma / mean:.5f}"],
             ["least", f"{min(ratios):.5f}"], ["greatest", f"{max(ratios):.5f}"]]
    return main + "\n\n" + table(["tt mismatch sample", "ratio"], rows)


def bias(spec):
    res, pnp = by_corner(spec, "res"), by_corner(spec, "pnp")
    rows = [[k, u] + [f"{get(res[c], k, 'res/' + c):.4g}" for c in CORNERS]
            for k, u in (("r_a_kohm", "kohm"), ("r_b_kohm", "kohm"))]
    rows += [[k, u] + [f"{get(pnp[c], k, 'pnp/' + c):.4g}" for c in CORNERS]
             for k, u in (("vbe1_v", "V"), ("vbe8_v", "V"), ("dvbe_mv", "mV"), ("dvbe_ideal_mv", "mV"),
                          ("dvbe_err_pct", "%"), ("temp_c", "C"))]
    return table(["figure", "unit"] + list(CORNERS), rows)


def main(argv):
    if len(argv) == 2 and argv[0] == "--bias":
        print(bias(argv[1]))
        return 0
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    spec = argv[0]
    points = ("1", "3", "7.5", "9.375", "10", "30")
    print("### Pairs\n\n" + pairs(spec))
    print("\n### gm/Id, nfet_01v8_lvt, L 0.15 um (bench gmid)\n\n" + gmid(spec, "gmid", "n", points))
    print("\n### gm/Id, pfet_01v8_lvt, L 0.35 um (bench gmid)\n\n" + gmid(spec, "gmid", "p", points))
    print("\n### gm/Id, pfet_01v8_lvt, L 0.5 um (bench gmid)\n\n" + gmid(spec, "gmid", "p_l0p5", points))
    if len(argv) == 2:
        std = argv[1]
        print("\n### gm/Id, nfet_01v8, L 0.15 um (bench gmidstd)\n\n" + gmid(std, "gmidstd", "n", points))
        print("\n### gm/Id, pfet_01v8, L 0.15 um (bench gmidstd)\n\n" + gmid(std, "gmidstd", "p", points))
        print("\n### gm/Id, pfet_01v8, L 0.35 um (bench gmidstd)\n\n" + gmid(std, "gmidstd", "p_l0p35", points))
    print("\n### Varactor\n\n" + varactor(spec))
    print("\n### Mirror\n\n" + mirror(spec))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
