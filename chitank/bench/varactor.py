"""The varactor bench of signoff/primitives.toml (a command bench; signoff runs
it once for each corner, on one varactor pair cell, chitank.primitives.varactor).

On the pair as extracted (SIGNOFF_NETLIST, with the kit's models from
SIGNOFF_HEADER) it writes one ngspice deck into SIGNOFF_DIR that holds P and N
at the core's common mode and steps VTUNE over POINTS points from 0 to
SIGNOFF_VDD (a .control loop with alter); at each point an ac analysis at
2.44 GHz gives the differential impedance Z between P and N: a 1 A ac current
from N into P, VTUNE held by its source (an ac ground), VSS at 0. From Z:

    C = -1 / (omega Im Z),   Q = -Im Z / Re Z

The common mode: with --cm TYPE,W,L,FINGERS (as the pair bench takes it), one
VGS of a replica of the NMOS pair's side, diode-connected, at half the tail
current (chitank.bench.pair.TAIL_A / 2): the core's common mode, one VGS,n
above VSS (plan, section 2); without it, VCM_V (0.9 V). The gates take no DC
current: P and N each reach the common mode through a 1 Tohm resistor, whose
loss against the pair's some 100 fF, omega R C about 1e9, is far past any Q
that the pair has.

It prints vcm_v, vt<k>_v (VTUNE of point k), c_vt<k>_ff and q_vt<k> for each
point, then c_min_ff, c_max_ff, c_range_ff (c_max - c_min), c_ratio (c_max /
c_min) and q_min (the least Q over all points). It exits non-zero on an
ngspice error, a value missing or unparsed, a non-positive C or a
non-positive Re Z.

The figures of a saved ngspice output (a varactor_ac.log) are judged again by

    python3 -m chitank.bench.varactor --parse LOG POINTS

    python3 -m chitank.bench.varactor CELL [--cm TYPE,W,L,FINGERS]
"""
import math
import re
import sys
from pathlib import Path

from chitank.bench import BenchError, env
from chitank.bench.bank import R_DC_OHM, ports_of, run_ngspice, vdd_of_env
from chitank.bench.pair import TAIL_A, parse_cm
from chitank.primitives.mos import TYPES as MOS_TYPES
from chitank.primitives.mos import model_name

F_HZ = 2.44e9
VCM_V = 0.9     # the core's common mode on P and N (stated: half of 1.8 V, at every corner)
POINTS = 19     # VTUNE points from 0 to VDD, both ends included
LINE = "varactor_z"
VCM_LINE = "varactor_vcm"
PORTS = ["P", "N", "VTUNE", "VSS"]
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def check_ports(ports):
    if ports != PORTS:
        raise BenchError(f"ports {' '.join(ports)}: a varactor pair has {' '.join(PORTS)}")
    return ports


def vtune_points_v(vdd_v, points=POINTS):
    """VTUNE of each point, 0 to vdd_v in equal steps."""
    if points < 2:
        raise BenchError(f"{points} VTUNE point(s): at least 2")
    return [vdd_v * k / (points - 1) for k in range(points)]


def cm_deck_text(header_path, cm):
    """The replica's deck: one VGS of the NMOS pair's side (cm: type, w_um,
    l_um, fingers), diode-connected, at half the tail current; it prints
    'varactor_vcm V'."""
    kind, w, l_, m = cm
    return "\n".join([f"* varactor bench: the core's common mode, one VGS of {kind} W {w:g} L {l_:g} x {m} "
                      f"at {TAIL_A / 2 * 1e3:g} mA",
                      f".include {Path(header_path).resolve()}",
                      f"XCM cm cm 0 0 {model_name(MOS_TYPES[kind][0])} W={w:g} L={l_:g} nf=1 m={m}",
                      f"ICM 0 cm dc {TAIL_A / 2:g}",
                      ".control", "set num_threads=1", "op", f"echo {VCM_LINE} $&v(cm)", ".endc", ".end"]) + "\n"


def parse_vcm(text):
    """The common mode from the replica's output: one 'varactor_vcm V' line."""
    found = [ln.split() for ln in text.splitlines() if ln.split()[:1] == [VCM_LINE]]
    if len(found) != 1 or len(found[0]) != 2 or not re.fullmatch(_NUM, found[0][1]):
        raise BenchError(f"{len(found)} common-mode lines ({VCM_LINE} V) in ngspice's output, not one well-formed")
    return float(found[0][1])


def deck_text(cell, netlist_path, header_path, vdd_v, points=POINTS, vcm_v=VCM_V, f_hz=F_HZ):
    """The ngspice deck: every VTUNE point in one run, each printed as
    'varactor_z K VTUNE RE IM' (V, ohm), then 'varactor_vcm V'."""
    step = vdd_v / (points - 1)
    source, said = [f"VCM cm 0 dc {vcm_v:.9g}"], f"{vcm_v:.9g} V"
    lines = [f"* varactor bench: {cell}, differential Z from P to N at {f_hz:g} Hz, P and N at "
             f"{said}, VTUNE 0 to {vdd_v:g} V in {points} points",
             f".include {Path(header_path).resolve()}",
             f".include {Path(netlist_path).resolve()}",
             f"X1 p n vt 0 {cell}",
             "VT vt 0 dc 0"] + source + [
             "I1 n p dc 0 ac 1",
             f"RDCP p cm {R_DC_OHM:g}",
             f"RDCN n cm {R_DC_OHM:g}",
             ".control",
             "set num_threads=1",
             "let k = 0",
             f"while k < {points}",
             f"  let v = k * {step:.12g}",
             "  alter vt dc = $&v",
             f"  ac lin 1 {f_hz:g} {f_hz:g}",
             "  let zr = real(v(p) - v(n))",
             "  let zi = imag(v(p) - v(n))",
             f"  echo {LINE} $&k $&v $&zr $&zi",
             "  let k = k + 1",
             "end",
             "op",
             f"echo {VCM_LINE} $&v(cm)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def parse(text, points=POINTS):
    """{k: (VTUNE, complex Z)} from ngspice's output: one 'varactor_z K VT RE
    IM' line for every point 0 .. points - 1; a line that does not parse, a
    point twice, missing or past the last is a BenchError."""
    z = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == VCM_LINE:
            if len(words) != 2 or not re.fullmatch(_NUM, words[1]):
                raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
            if "vcm" in z:
                raise BenchError("the common mode printed twice")
            z["vcm"] = float(words[1])
            continue
        if not words or words[0] != LINE:
            continue
        if len(words) != 5 or not re.fullmatch(r"\d+", words[1]) or not all(
                re.fullmatch(_NUM, w) for w in words[2:]):
            raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
        k = int(words[1])
        if k in z:
            raise BenchError(f"VTUNE point {k} printed twice")
        z[k] = (float(words[2]), complex(float(words[3]), float(words[4])))
    if "vcm" not in z:
        raise BenchError("no common mode (varactor_vcm) in ngspice's output")
    missing = [k for k in range(points) if k not in z]
    if missing:
        raise BenchError(f"no value for VTUNE point(s) {', '.join(map(str, missing))} in ngspice's output")
    extra = sorted(set(z) - set(range(points)) - {"vcm"})
    if extra:
        raise BenchError(f"VTUNE point(s) {', '.join(map(str, extra))} past the {points} points")
    return z


def figures(z_by_point, f_hz=F_HZ):
    """[(name, value)] of the pair's figures from (VTUNE, Z) per point; a
    non-positive C or Re Z is a BenchError."""
    w = 2 * math.pi * f_hz
    out, c_ff, q = [("vcm_v", z_by_point["vcm"])], {}, {}
    for k in sorted(k for k in z_by_point if k != "vcm"):
        vt, z = z_by_point[k]
        if z.imag >= 0:
            raise BenchError(f"VTUNE point {k}: Im Z = {z.imag:g} ohm gives a non-positive C")
        if z.real <= 0:
            raise BenchError(f"VTUNE point {k}: Re Z = {z.real:g} ohm: no loss, Q is not defined")
        c_ff[k] = -1.0 / (w * z.imag) * 1e15
        q[k] = -z.imag / z.real
        out += [(f"vt{k}_v", vt), (f"c_vt{k}_ff", c_ff[k]), (f"q_vt{k}", q[k])]
    c_min, c_max = min(c_ff.values()), max(c_ff.values())
    out += [("c_min_ff", c_min), ("c_max_ff", c_max), ("c_range_ff", c_max - c_min),
            ("c_ratio", c_max / c_min), ("q_min", min(q.values()))]
    return out


def run(cell, netlist_path, header_path, out_dir, vdd_v, points=POINTS, cm=None):
    """The deck written into out_dir and run (after the replica's, with cm);
    the figures."""
    netlist_path, header_path = Path(netlist_path), Path(header_path)
    for what, p in (("netlist", netlist_path), ("header", header_path)):
        if not p.is_file():
            raise BenchError(f"the {what} {p} is missing")
    check_ports(ports_of(netlist_path.read_text(), cell))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    vcm_v = VCM_V
    if cm:
        cm_deck = out_dir / "varactor_cm.sp"
        cm_deck.write_text(cm_deck_text(header_path, cm))
        vcm_v = parse_vcm(run_ngspice(cm_deck, out_dir / "varactor_cm.log"))
    deck = out_dir / "varactor_ac.sp"
    deck.write_text(deck_text(cell, netlist_path, header_path, vdd_v, points, vcm_v=vcm_v))
    text = run_ngspice(deck, out_dir / "varactor_ac.log")
    return figures(parse(text, points))


def _parse_only(log_path, points_text):
    if not re.fullmatch(r"[1-9]\d*", points_text) or int(points_text) < 2:
        raise BenchError(f"POINTS = {points_text!r} is not a count of at least 2")
    return figures(parse(Path(log_path).read_text(), int(points_text)))


def main(argv):
    if not ((len(argv) == 1 and not argv[0].startswith("--")) or (len(argv) == 3 and argv[0] == "--parse")
            or (len(argv) == 3 and argv[1] == "--cm")):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        if argv[0] == "--parse":
            figs = _parse_only(argv[1], argv[2])
        else:
            cm = parse_cm(argv[2]) if len(argv) == 3 else None
            figs = run(argv[0], env("SIGNOFF_NETLIST"), env("SIGNOFF_HEADER"), env("SIGNOFF_DIR"), vdd_of_env(),
                       cm=cm)
    except (BenchError, OSError) as e:
        print(f"varactor bench: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
