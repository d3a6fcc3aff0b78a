"""The mirror bench of signoff/primitives.toml (a command bench; signoff runs
it once for each corner and mismatch sample, on one mirror cell, ports IN OUT
S B).

On the mirror as extracted (SIGNOFF_NETLIST, with the kit's models from
SIGNOFF_HEADER) it writes one ngspice deck into SIGNOFF_DIR that biases the
mirror as the VCO's PMOS tail (a pfet mirror; an nfet mirror is biased the
same way about VSS):

- S and B at VDD (SIGNOFF_VDD) for a pfet mirror, at 0 V for an nfet one;
- IN fed by an ideal current source IIN_A (0.75 mA, the diode's side of the
  1:4 tail) through a 0 V ammeter: the diode sets its own VSD (VGS);
- OUT held by an ideal voltage source at --vsd VSD (V) from S: a fixed
  VSD, the same at every corner, given by the bench's entry in
  signoff/primitives.toml (see its reason there), not read from the core.

It runs an operating point (I(IN), I(OUT), V(IN)), then holds OUT at the
diode's own voltage (matched VSD) for a second operating point, then sweeps
OUT's VSD from 0 to the diode's in STEP_V steps. Printed:

    ratio          I(OUT) / I(IN) at the held VSD
    iout_ma        I(OUT) there (mA)
    iin_ma         I(IN) (mA)
    vsd_in_v       the diode's VSD (VGS for an nfet mirror)
    vsd_out_v      the held VSD
    ratio_matched  I(OUT) / I(IN) with OUT at the diode's voltage
    w_ratio        the output fingers' W over the diode's, from the netlist
    vsd_95_v       the least VSD of the sweep from which I(OUT) stays at or
                   above 95% of its value at matched VSD

It exits non-zero on an ngspice error, a value missing or unparsed, ports
other than IN OUT S B, a device that is neither a diode finger (gate IN,
drain and source IN and S), an output finger (gate IN, OUT and S) nor a
dummy tied off on S, no diode or no output finger, fingers of two models, a
reference current that is not IIN_A, or a VSD outside 0 to VDD. One ngspice
thread a run; the seed of a mismatch sample is signoff's (SIGNOFF_HEADER).

The figures of a saved ngspice output (a mirror.log) are judged again by

    python3 -m chitank.bench.mirror --parse LOG

    python3 -m chitank.bench.mirror CELL --vsd VSD
"""
import re
import sys
from pathlib import Path

from chitank.bench import BenchError, env
from chitank.bench.bank import ports_of, run_ngspice, vdd_of_env
from chitank.bench.pair import devices_of, joined_lines, polarity_of

IIN_A = 0.75e-3       # the tail mirror's diode current (issue 9: 3 mA out at 1:4)
STEP_V = 0.005        # the VSD sweep's step
IIN_REL = 1e-6        # the ammeter reads the ideal source within this
KEEP = 0.95           # vsd_95_v: I(OUT) at least this share of its matched value
PORTS = ["IN", "OUT", "S", "B"]
OP, DC = "mirror_op", "mirror_dc"
OP_KEYS = ("polarity", "vdd", "vsd_out", "w_ratio", "iin", "vin", "iout", "iout_matched", "vin_matched")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _param(line, key):
    m = re.search(r"\b" + key + r"\s*=\s*(" + _NUM + r")", line, re.I)
    return float(m.group(1)) if m else None


def widths_of(text, cell):
    """{instance: W x m (um)} of the transistors in .subckt cell."""
    out, inside = {}, False
    for line in joined_lines(text):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside = True
            continue
        if inside and t[0].lower() == ".ends":
            break
        if inside and t[0][0] in "Xx" and len(t) >= 6 and re.search(r"[np]fet", t[5]):
            w, m = _param(line, "w"), _param(line, "m")
            if w is None or not w > 0:
                raise BenchError(f"device {t[0]} has no W")
            out[t[0]] = w * (1 if m is None else m)
    return out


def roles_of(devices):
    """The model and {"diode": [instances], "output": [instances]}: a diode
    finger has gate IN and drain and source on IN and S (either way round),
    an output finger gate IN and OUT, S. Devices with their gate on S and
    every terminal on S are the tied-off dummies."""
    roles, models = {"diode": [], "output": []}, set()
    for inst, d, g, s, _b, model in devices:
        ds = sorted((d, s))
        if g == "IN" and ds == ["IN", "S"]:
            roles["diode"].append(inst)
        elif g == "IN" and ds == ["OUT", "S"]:
            roles["output"].append(inst)
        elif g == "S" and d == "S" and s == "S":
            continue
        else:
            raise BenchError(f"device {inst} ({d} {g} {s}) is neither a finger of the mirror nor a dummy tied to S")
        models.add(model)
    for role in ("diode", "output"):
        if not roles[role]:
            raise BenchError(f"the mirror has no {role} finger")
    if len(models) != 1:
        raise BenchError(f"the fingers are of more than one model: {', '.join(sorted(models))}")
    return models.pop(), roles


def parse_vsd(text):
    if not re.fullmatch(_NUM, text) or not float(text) >= 0:
        raise BenchError(f"--vsd {text!r}: give the held VSD in volts, e.g. 0.3")
    return float(text)


def deck_text(cell, polarity, w_ratio, netlist_path, header_path, vdd_v, vsd_v, iin_a=IIN_A, step_v=STEP_V):
    """The ngspice deck: 'mirror_op KEY VALUE' lines from the two operating
    points and 'mirror_dc VSD IOUT' lines from the sweep."""
    if not 0 <= vsd_v <= vdd_v:
        raise BenchError(f"VSD {vsd_v:g} V is outside 0 to VDD ({vdd_v:g} V)")
    p = polarity
    rail = 0 if p > 0 else vdd_v
    lines = [f"* mirror bench: {cell}, {iin_a * 1e3:g} mA into IN, OUT held {vsd_v:g} V from S",
             f".include {Path(header_path).resolve()}",
             f".include {Path(netlist_path).resolve()}",
             f"VDD vdd 0 dc {vdd_v:g}",
             f"X1 in out s b {cell}",
             f"VS s 0 dc {rail:g}",
             f"VB b 0 dc {rail:g}",
             "VIN inx in dc 0" if p > 0 else "VIN in inx dc 0",
             f"IIN 0 inx dc {iin_a:g}" if p > 0 else f"IIN inx 0 dc {iin_a:g}",
             f"VOUT out 0 dc {rail + p * vsd_v:g}",
             ".control",
             "set num_threads=1",
             "op",
             # currents out of the supply's side into IN and OUT, both positive in a working mirror
             "let iin = i(vin)",
             f"let iout = {-p} * i(vout)",
             "let vin = v(in)",
             f"echo {OP} polarity {p}",
             f"echo {OP} vdd {vdd_v:g}",
             f"echo {OP} vsd_out {vsd_v:g}",
             f"echo {OP} w_ratio {w_ratio:.9g}",
             f"echo {OP} iin $&iin",
             f"echo {OP} vin $&vin",
             f"echo {OP} iout $&iout",
             "alter vout dc = $&vin",
             "op",
             f"let iom = {-p} * i(vout)",
             "let vim = v(in)",
             f"echo {OP} iout_matched $&iom",
             f"echo {OP} vin_matched $&vim",
             f"dc vout {rail:g} $&vim {p * step_v:g}",
             f"let vsdv = {p} * (v(out) - {rail:g})",
             f"let iod = {-p} * i(vout)",
             "let k = 0",
             "while k < length(iod)",
             "  let a = vsdv[k]",
             "  let b = iod[k]",
             f"  echo {DC} $&a $&b",
             "  let k = k + 1",
             "end",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    """({key: value} of the operating points, [(vsd, iout)] of the sweep)
    from ngspice's output; a line that does not parse, a key twice, a key
    missing or no sweep is a BenchError."""
    vals, sweep = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in (OP, DC):
            continue
        if words[0] == OP:
            if len(words) != 3 or words[1] not in OP_KEYS or not re.fullmatch(_NUM, words[2]):
                raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
            if words[1] in vals:
                raise BenchError(f"{words[1]} printed twice")
            vals[words[1]] = float(words[2])
        else:
            if len(words) != 3 or not all(re.fullmatch(_NUM, w) for w in words[1:]):
                raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
            sweep.append((float(words[1]), float(words[2])))
    missing = [k for k in OP_KEYS if k not in vals]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)} in ngspice's output")
    if len(sweep) < 2:
        raise BenchError("no VSD sweep in ngspice's output")
    return vals, sweep


def figures(vals, sweep, iin_a=IIN_A):
    """[(name, value)] of the mirror's figures; a reference current other
    than iin_a, a polarity other than +1 or -1, a diode that moved between
    the two operating points or an output current that is not positive is a
    BenchError."""
    pol = vals["polarity"]
    if pol not in (1.0, -1.0):
        raise BenchError(f"polarity {pol:g}: +1 (nfet) or -1 (pfet)")
    iin = vals["iin"]
    if abs(iin - iin_a) > IIN_REL * iin_a:
        raise BenchError(f"I(IN) = {iin:g} A: the reference is {iin_a:g} A")
    if abs(vals["vin"] - vals["vin_matched"]) > 1e-6:
        raise BenchError(f"V(IN) moved from {vals['vin']:g} to {vals['vin_matched']:g} V with OUT")
    for key in ("iout", "iout_matched"):
        if not vals[key] > 0:
            raise BenchError(f"{key} = {vals[key]:g} A: the output carries no current")
    rail = 0.0 if pol > 0 else vals["vdd"]
    vsd_in = pol * (vals["vin"] - rail)
    least = KEEP * vals["iout_matched"]
    pts = sorted(sweep)
    vsd_95 = None
    for vsd, iout in reversed(pts):
        if vsd > vsd_in + 1e-9:
            continue
        if iout < least:
            break
        vsd_95 = vsd
    if vsd_95 is None:
        raise BenchError("the sweep holds no point at or below the diode's VSD with 95% of the matched current")
    return [("ratio", vals["iout"] / iin), ("iout_ma", vals["iout"] * 1e3), ("iin_ma", iin * 1e3),
            ("vsd_in_v", vsd_in), ("vsd_out_v", vals["vsd_out"]),
            ("ratio_matched", vals["iout_matched"] / iin), ("w_ratio", vals["w_ratio"]),
            ("vsd_95_v", vsd_95)]


def run(cell, netlist_path, header_path, out_dir, vdd_v, vsd_v):
    """The deck written into out_dir and run; the figures."""
    netlist_path, header_path = Path(netlist_path), Path(header_path)
    for what, p in (("netlist", netlist_path), ("header", header_path)):
        if not p.is_file():
            raise BenchError(f"the {what} {p} is missing")
    text = netlist_path.read_text()
    ports = ports_of(text, cell)
    if ports != PORTS:
        raise BenchError(f"ports {' '.join(ports)}: a mirror has {' '.join(PORTS)}")
    model, roles = roles_of(devices_of(text, cell))
    widths = widths_of(text, cell)
    w_ratio = sum(widths[i] for i in roles["output"]) / sum(widths[i] for i in roles["diode"])
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = out_dir / "mirror.sp"
    deck.write_text(deck_text(cell, polarity_of(model), w_ratio, netlist_path, header_path, vdd_v, vsd_v))
    return figures(*parse(run_ngspice(deck, out_dir / "mirror.log")))


def main(argv):
    usage = __doc__.strip().splitlines()[-1]
    try:
        if len(argv) == 2 and argv[0] == "--parse":
            figs = figures(*parse(Path(argv[1]).read_text()))
        elif len(argv) == 3 and argv[1] == "--vsd":
            vsd = parse_vsd(argv[2])
            figs = run(argv[0], env("SIGNOFF_NETLIST"), env("SIGNOFF_HEADER"), env("SIGNOFF_DIR"),
                       vdd_of_env(), vsd)
        else:
            print(usage, file=sys.stderr)
            return 2
    except (BenchError, OSError) as e:
        print(f"mirror bench: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
