"""The gm/Id bench of signoff/primitives.toml (a command bench; signoff runs it
once for each corner).

It simulates the kit's devices directly, with the models of SIGNOFF_HEADER,
not the layout: of the cell that signoff gives it (the NMOS pair), it reads
from SIGNOFF_NETLIST only the W and L of the fingers (one W and one L for all
of them, as Magic extracted them). For one n-channel and one p-channel type
of chitank.primitives.mos (--n, --p: nfet or nfet_lvt, pfet or pfet_lvt; the
model is the one that the kit's Magic technology file extracts the type's
channel to), one finger of that W (nf 1), at each gate length listed for the
type (the cell's L is added to the n-channel list if it is not among them),
VDS = VDD / 2 (SIGNOFF_VDD; VSD for the p-channel), source and body at 0 V
(the p-channel's at VDD), it sweeps VGS (VSG) from 0 to VDD in STEP_V steps in
one ngspice run and reads each device's Id and gm from the operating point of
every step.

It writes the table of each type into SIGNOFF_DIR/gmid_<type>.txt (for L
other than the type's first, gmid_<type>_l<L>.txt): VGS, Id, Id/W, gm and
gm/Id at each step. It prints gm/Id and VGS at the Id/W points of --at
(uA/um; gm/Id and VGS interpolated linearly against log Id/W between the two
steps around the point): n_gmid_at_<x>ua_um, n_vgs_at_<x>ua_um, p_gmid_...,
p_vgs_... (the type's first L; others carry _l<L> after the letter). It exits
non-zero on an ngspice error, a netlist or table missing, a table short or
unparsed, fingers of more than one W or L, a point outside the swept Id/W,
an Id/W that does not rise with VGS, or an unknown type.

    python3 -m chitank.bench.gmid CELL --n TYPE:L[,L...] --p TYPE:L[,L...] --at X[,X...]
"""
import math
import re
import sys
from pathlib import Path

from chitank.bench import BenchError, env
from chitank.bench.bank import run_ngspice, vdd_of_env
from chitank.bench.pair import joined_lines
from chitank.primitives import name_part
from chitank.primitives.mos import TYPES as MOS_TYPES
from chitank.primitives.mos import model_name

STEP_V = 0.005
CHANNELS = {"n": ("nfet", "nfet_lvt"), "p": ("pfet", "pfet_lvt")}  # the types each letter may take
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MIN_ROWS = 10


def table_name(kind, l_um, first):
    return f"gmid_{kind}.txt" if first else f"gmid_{kind}_l{name_part(l_um)}.txt"


def raw_name(kind, l_um):
    return f"gmid_{kind}_l{name_part(l_um)}.raw.txt"


def model_of(kind):
    """The kit's model of a chitank.primitives.mos type (nfet, pfet_lvt, ...)."""
    if kind not in MOS_TYPES:
        raise BenchError(f"type {kind!r}: one of {', '.join(MOS_TYPES)}")
    return model_name(MOS_TYPES[kind][0])


def deck_text(header_path, out_dir, vdd_v, w_um, sweeps, step_v=STEP_V):
    """The ngspice deck: one dc sweep per channel, each writing VGS, gm and
    Id of every length with wrdata into out_dir. sweeps: {"n": (type,
    [l_um, ...]), "p": (type, [l_um, ...])}."""
    out_dir = Path(out_dir).resolve()
    (nkind, nls), (pkind, pls) = sweeps["n"], sweeps["p"]
    n, p = model_of(nkind), model_of(pkind)
    lines = [f"* gm/Id bench: kit {nkind} at L {', '.join(f'{x:g}' for x in nls)} um and {pkind} at L "
             f"{', '.join(f'{x:g}' for x in pls)} um, W {w_um:g} um, VDS = VDD / 2 = {vdd_v / 2:g} V",
             f".include {Path(header_path).resolve()}",
             f"VDD vdd 0 dc {vdd_v:g}",
             f"VDN dn 0 dc {vdd_v / 2:g}",
             f"VDP dp 0 dc {vdd_v / 2:g}",
             "VGN gn 0 dc 0",
             "VSGP vdd gp dc 0"]
    saves = []
    for k, l_um in enumerate(nls):
        lines.append(f"XN{k} dn gn 0 0 {n} W={w_um:g} L={l_um:g} nf=1 m=1")
        saves += [f"@m.xn{k}.m{n}[gm]", f"@m.xn{k}.m{n}[id]"]
    for k, l_um in enumerate(pls):
        lines.append(f"XP{k} dp gp vdd vdd {p} W={w_um:g} L={l_um:g} nf=1 m=1")
        saves += [f"@m.xp{k}.m{p}[gm]", f"@m.xp{k}.m{p}[id]"]
    lines += [".save " + " ".join(saves),
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7"]
    for sweep, kind, model, x, ls in (("vgn", nkind, n, "xn", nls), ("vsgp", pkind, p, "xp", pls)):
        lines.append(f"dc {sweep} 0 {vdd_v:g} {step_v:g}")
        for k, l_um in enumerate(ls):
            lines.append(f"wrdata {out_dir / raw_name(kind, l_um)} @m.{x}{k}.m{model}[gm] @m.{x}{k}.m{model}[id]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_raw(text, what):
    """[(vgs_v, gm_s, id_a)] from a wrdata table (one scale column, then gm
    and id, a header line of names); anything else is a BenchError."""
    rows = []
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise BenchError(f"{what}: the table is empty")
    head = lines[0].split()
    if len(head) != 3 or "[gm]" not in head[1] or "[id]" not in head[2]:
        raise BenchError(f"{what}: the header {lines[0].strip()!r} is not 'scale gm id'")
    for ln in lines[1:]:
        words = ln.split()
        if len(words) != 3 or not all(re.fullmatch(_NUM, w) for w in words):
            raise BenchError(f"{what}: unparsed line {ln.strip()!r}")
        rows.append(tuple(float(w) for w in words))
    if len(rows) < MIN_ROWS:
        raise BenchError(f"{what}: {len(rows)} rows, fewer than {MIN_ROWS}")
    return rows


def table(rows, w_um):
    """[(vgs_v, id_ua, id_w_ua_um, gm_ms, gmid_per_v)] where Id > 0."""
    out = []
    for vgs, gm, id_a in rows:
        i = abs(id_a)
        if i > 0 and gm > 0:
            out.append((vgs, i * 1e6, i * 1e6 / w_um, gm * 1e3, gm / i))
    return out


def at_point(tab, x_ua_um, what):
    """(gm/Id, VGS) at Id/W = x, interpolated against log Id/W."""
    for a, b in zip(tab, tab[1:]):
        if b[2] <= a[2]:
            raise BenchError(f"{what}: Id/W does not rise with VGS at {b[0]:g} V")
    for a, b in zip(tab, tab[1:]):
        if a[2] <= x_ua_um <= b[2]:
            t = (math.log(x_ua_um) - math.log(a[2])) / (math.log(b[2]) - math.log(a[2]))
            return a[4] + t * (b[4] - a[4]), a[0] + t * (b[0] - a[0])
    raise BenchError(f"{what}: Id/W = {x_ua_um:g} uA/um is outside the sweep "
                     f"({tab[0][2]:.3g} to {tab[-1][2]:.3g} uA/um)")


def write_table(path, tab, kind, model, w_um, l_um, vdd_v, corner):
    head = [f"# gm/Id of {model} ({kind}), W {w_um:g} um, L {l_um:g} um, nf 1, |VDS| = {vdd_v / 2:g} V, "
            f"corner {corner}; chitank/bench/gmid.py",
            "# vgs_v id_ua id_w_ua_um gm_ms gmid_per_v"]
    body = [f"{v:.4f} {i:.6g} {iw:.6g} {g:.6g} {gi:.6g}" for v, i, iw, g, gi in tab]
    Path(path).write_text("\n".join(head + body) + "\n")


def parse_list(text, what):
    parts = text.split(",")
    if not parts or not all(re.fullmatch(_NUM, p) for p in parts) or not all(float(p) > 0 for p in parts):
        raise BenchError(f"{what} {text!r}: positive numbers separated by commas")
    return [float(p) for p in parts]


def figures(tables, sweeps, points):
    """[(name, value)] at each point, from {(type, l_um): table}."""
    out = []
    for letter in ("n", "p"):
        kind, ls = sweeps[letter]
        for k, l_um in enumerate(ls):
            tag = letter if k == 0 else f"{letter}_l{name_part(l_um)}"
            for x in points:
                gmid, vgs = at_point(tables[(kind, l_um)], x, f"{kind} L {l_um:g} um")
                out += [(f"{tag}_gmid_at_{name_part(x)}ua_um", gmid), (f"{tag}_vgs_at_{name_part(x)}ua_um", vgs)]
    return out


def run(header_path, out_dir, vdd_v, w_um, sweeps, points, corner=""):
    header_path = Path(header_path)
    if not header_path.is_file():
        raise BenchError(f"the header {header_path} is missing")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for kind, ls in sweeps.values():
        for l_um in ls:
            (out_dir / raw_name(kind, l_um)).unlink(missing_ok=True)
    deck = out_dir / "gmid.sp"
    deck.write_text(deck_text(header_path, out_dir, vdd_v, w_um, sweeps))
    run_ngspice(deck, out_dir / "gmid.log")
    tables = {}
    for kind, ls in sweeps.values():
        for k, l_um in enumerate(ls):
            raw = out_dir / raw_name(kind, l_um)
            if not raw.is_file():
                raise BenchError(f"ngspice wrote no table {raw}")
            tab = table(parse_raw(raw.read_text(), raw.name), w_um)
            tables[(kind, l_um)] = tab
            write_table(out_dir / table_name(kind, l_um, k == 0), tab, kind, model_of(kind), w_um, l_um,
                        vdd_v, corner)
    return figures(tables, sweeps, points)


def finger_size(text, cell):
    """(w_um, l_um) of the transistors of .subckt cell: one W and one L for
    all of them (w= and l= of each device line, in um)."""
    sizes, inside, found = set(), False, False
    for line in joined_lines(text):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside = found = True
            continue
        if inside and t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "Xx" and len(t) >= 6 and re.search(r"[np]fet", t[5]):
            p = {k.lower(): v for k, v in (w.split("=", 1) for w in t[6:] if "=" in w)}
            if not all(k in p and re.fullmatch(_NUM, p[k]) for k in ("w", "l")):
                raise BenchError(f"device {t[0]} of {cell} has no numeric w and l")
            sizes.add((float(p["w"]), float(p["l"])))
    if not found:
        raise BenchError(f"no .subckt {cell} in the netlist")
    if len(sizes) != 1:
        raise BenchError(f"{cell}'s transistors have {len(sizes)} sizes (W, L): {sorted(sizes)}; one is needed")
    return sizes.pop()


def parse_sweep(text, letter):
    """--n / --p TYPE:L[,L...]: (type, [l_um, ...])."""
    kind, sep, ls = text.partition(":")
    if not sep or kind not in CHANNELS[letter]:
        raise BenchError(f"--{letter} {text!r}: TYPE:L[,L...] with TYPE one of {', '.join(CHANNELS[letter])}")
    return kind, parse_list(ls, f"--{letter}")


def parse_args(argv):
    """(cell, {"n": (type, [l]), "p": (type, [l])}, [points]) from
    CELL --n TYPE:L,... --p TYPE:L,... --at X,..."""
    if len(argv) != 7 or argv[1::2] != ["--n", "--p", "--at"]:
        raise BenchError("usage: " + __doc__.strip().splitlines()[-1].strip())
    return (argv[0], {"n": parse_sweep(argv[2], "n"), "p": parse_sweep(argv[4], "p")},
            parse_list(argv[6], "--at"))


def run_on_cell(cell, netlist_path, header_path, out_dir, vdd_v, sweeps, points, corner=""):
    """The cell's finger W and L from the netlist; the sweeps, with the
    cell's L added to the n-channel's lengths."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise BenchError(f"the netlist {netlist_path} is missing")
    w_um, l_cell = finger_size(netlist_path.read_text(), cell)
    nkind, nls = sweeps["n"]
    nls = list(nls) + ([l_cell] if all(abs(l_cell - x) > 1e-9 for x in nls) else [])
    return run(header_path, out_dir, vdd_v, w_um, {"n": (nkind, nls), "p": sweeps["p"]}, points, corner)


def main(argv):
    try:
        cell, sweeps, points = parse_args(argv)
        figs = run_on_cell(cell, env("SIGNOFF_NETLIST"), env("SIGNOFF_HEADER"), env("SIGNOFF_DIR"), vdd_of_env(),
                           sweeps, points, env("SIGNOFF_CORNER", required=False) or "")
    except (BenchError, OSError) as e:
        print(f"gmid bench: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
