"""The pair bench of signoff/primitives.toml (a command bench; signoff runs it
once for each corner, on one cross-coupled pair cell, ports OUTP OUTN S B).

On the pair as extracted (SIGNOFF_NETLIST, with the kit's models from
SIGNOFF_HEADER) it writes one ngspice deck into SIGNOFF_DIR that biases the
pair as in the VCO's complementary core, tail current TAIL_A (3 mA, each
side 1.5 mA at balance):

- common mode: OUTP and OUTN are held at VCM by ideal voltage sources
  (VCVS copies of VCM); VCM is one VGS of a replica of the NMOS pair's side
  (--cm TYPE,W,L,FINGERS: the kit's device of that type, each finger W by
  L, nf=1, m=FINGERS) at half the tail current, diode-connected (VDS = VGS),
  source and body at 0: the core's common mode, which the NMOS pair sets;
- NMOS pair: S at 0 V (as in the core, where the NMOS sources are on VSS),
  B at 0 V; each side then carries the replica's current, TAIL_A / 2;
- PMOS pair: S fed from VDD (SIGNOFF_VDD) by an ideal TAIL_A current source
  (the core's PMOS tail), B at VDD; S settles at VCM + VSG;
- an ac voltage of 0.5 V on OUTP and -0.5 V on OUTN (1 V differential) in
  series with the DC sources.

It runs an operating point (the gm and gds of each side's fingers, summed
over the extracted devices: side A has its gate on OUTN and its drain on
OUTP) and an ac analysis at F_HZ (2.44 GHz), where the differential
admittance is

    Y = (I_P - I_N) / 2 / (V_P - V_N),   I_P, I_N into OUTP and OUTN

and g_diff = Re Y, C_diff = Im Y / omega. For a cross-coupled pair g_diff is
(gds - gm) / 2: about -gm / 2.

Printed: g_diff_ms (negative for a pair that gives conductance), gm_ms and
gds_ms (one side, from the operating point), c_diff_ff, id_ma (one side's
drain current), vcm_v, vs_v, and for a PMOS pair headroom_v = VDD - V(S),
what the core's tail source has. It exits non-zero on an ngspice error, a
value missing or unparsed, ports other than OUTP OUTN S B, a device that is
neither a finger of a side nor a dummy tied off, a side with no finger, or
sides whose gm differ by more than 1% (an unbalanced operating point).

The figures of a saved ngspice output (a pair.log) are judged again by

    python3 -m chitank.bench.pair --parse LOG

    python3 -m chitank.bench.pair CELL --cm TYPE,W,L,FINGERS
"""
import math
import re
import sys
from pathlib import Path

from chitank.bench import BenchError, env
from chitank.bench.bank import ports_of, run_ngspice, vdd_of_env
from chitank.primitives.mos import TYPES as MOS_TYPES
from chitank.primitives.mos import model_name

F_HZ = 2.44e9
TAIL_A = 3e-3           # the core's tail current (issue 9's tank budget: 1.5 mA a side)
BALANCE_REL = 0.01      # the two sides' gm agree within this in a balanced operating point
PORTS = ["OUTP", "OUTN", "S", "B"]
NCHANNEL = ("nfet", "nfet_lvt")  # types of the common-mode replica (--cm)
OP, AC = "pair_op", "pair_y"
OP_KEYS = ("polarity", "vdd", "vcm", "vs", "id_p", "gm_a", "gm_b", "gds_a")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def joined_lines(text):
    """A netlist's lines with continuation lines joined."""
    return text.replace("\n+", " ").splitlines()


def devices_of(text, cell):
    """[(instance, d, g, s, b, model)] of the transistors in .subckt cell."""
    out, inside = [], False
    for line in joined_lines(text):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside = True
            continue
        if inside and t[0].lower() == ".ends":
            return out
        if inside and t[0][0] in "Xx" and len(t) >= 6 and re.search(r"[np]fet", t[5]):
            out.append((t[0], t[1], t[2], t[3], t[4], t[5]))
    if not inside:
        raise BenchError(f"no .subckt {cell} in the netlist")
    raise BenchError(f".subckt {cell} has no .ends")


def sides_of(devices):
    """The model and {"A": [instances], "B": [instances]}: side A's fingers
    have gate OUTN and drain and source on OUTP and S (either way round),
    side B's gate OUTP and OUTN, S. Devices with their gate on S and no
    terminal but S, OUTP or OUTN are the tied-off dummies."""
    sides, models = {"A": [], "B": []}, set()
    for inst, d, g, s, _b, model in devices:
        ds = sorted((d, s))
        if g == "OUTN" and ds == ["OUTP", "S"]:
            sides["A"].append(inst)
        elif g == "OUTP" and ds == ["OUTN", "S"]:
            sides["B"].append(inst)
        elif g == "S" and {d, s} <= {"S", "OUTP", "OUTN"}:
            continue
        else:
            raise BenchError(f"device {inst} ({d} {g} {s}) is neither a finger of the pair nor a dummy tied to S")
        models.add(model)
    if not sides["A"] or not sides["B"]:
        raise BenchError("the pair has no finger on side " + ("A" if not sides["A"] else "B"))
    if len(models) != 1:
        raise BenchError(f"the fingers are of more than one model: {', '.join(sorted(models))}")
    return models.pop(), sides


def polarity_of(model):
    if "nfet" in model:
        return 1
    if "pfet" in model:
        return -1
    raise BenchError(f"model {model} is neither an nfet nor a pfet")


def parse_cm(text):
    """--cm TYPE,W,L,FINGERS: (type, w_um, l_um, fingers); TYPE an n-channel
    type of chitank.primitives.mos (nfet, nfet_lvt)."""
    parts = text.split(",")
    if (len(parts) != 4 or parts[0] not in NCHANNEL or not all(re.fullmatch(_NUM, p) for p in parts[1:3])
            or not re.fullmatch(r"[1-9]\d*", parts[3])):
        raise BenchError(f"--cm {text!r}: give TYPE,W,L,FINGERS of the NMOS pair's side "
                         f"(TYPE one of {', '.join(NCHANNEL)}), e.g. nfet_lvt,5,0.15,32")
    w, l_ = float(parts[1]), float(parts[2])
    if not (w > 0 and l_ > 0):
        raise BenchError(f"--cm {text!r}: W and L must be positive")
    return parts[0], w, l_, int(parts[3])


def _sum(insts, model, param):
    return " + ".join(f"@m.x1.{i.lower()}.m{model.lower()}[{param}]" for i in insts)


def deck_text(cell, model, sides, netlist_path, header_path, vdd_v, cm, f_hz=F_HZ, tail_a=TAIL_A):
    """The ngspice deck: 'pair_op KEY VALUE' lines from the operating point
    and one 'pair_y RE IM' line (siemens) from the ac run."""
    pol = polarity_of(model)
    kind, w, l_, m = cm
    nfet = model_name(MOS_TYPES[kind][0])
    lines = [f"* pair bench: {cell}, differential admittance between OUTP and OUTN at {f_hz:g} Hz",
             f".include {Path(header_path).resolve()}",
             f".include {Path(netlist_path).resolve()}",
             "* the core's common mode: one VGS of the NMOS pair's side at half the tail current",
             f"XCM cm cm 0 0 {nfet} W={w:g} L={l_:g} nf=1 m={m}",
             f"ICM 0 cm dc {tail_a / 2:g}",
             "EP op 0 cm 0 1",
             "EN on 0 cm 0 1",
             "VACP outp op dc 0 ac 0.5",
             "VACN outn on dc 0 ac 0.5 180",
             f"VDD vdd 0 dc {vdd_v:g}",
             f"X1 outp outn s b {cell}"]
    if pol > 0:
        lines += ["VS s 0 dc 0", "VB b 0 dc 0"]
    else:
        lines += [f"ITAIL vdd s dc {tail_a:g}", "VB b vdd dc 0"]
    lines += [".control",
              "set num_threads=1",
              "op",
              f"let gm_a = {_sum(sides['A'], model, 'gm')}",
              f"let gm_b = {_sum(sides['B'], model, 'gm')}",
              f"let gds_a = {_sum(sides['A'], model, 'gds')}",
              "let id_p = -i(vacp)",
              f"echo {OP} polarity {pol}",
              f"echo {OP} vdd {vdd_v:g}",
              f"echo {OP} vcm $&v(cm)",
              f"echo {OP} vs $&v(s)",
              f"echo {OP} id_p $&id_p",
              f"echo {OP} gm_a $&gm_a",
              f"echo {OP} gm_b $&gm_b",
              f"echo {OP} gds_a $&gds_a",
              f"ac lin 1 {f_hz:g} {f_hz:g}",
              "let yd = ((-i(vacp)) - (-i(vacn))) / 2 / (v(outp) - v(outn))",
              "let yr = real(yd)",
              "let yi = imag(yd)",
              f"echo {AC} $&yr $&yi",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    """{key: value} of the operating point and 'y': complex Y from ngspice's
    output; a line that does not parse, a key twice or a key missing is a
    BenchError."""
    vals = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in (OP, AC):
            continue
        if words[0] == OP:
            if len(words) != 3 or words[1] not in OP_KEYS or not re.fullmatch(_NUM, words[2]):
                raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
            key, value = words[1], float(words[2])
        else:
            if len(words) != 3 or not all(re.fullmatch(_NUM, w) for w in words[1:]):
                raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
            key, value = "y", complex(float(words[1]), float(words[2]))
        if key in vals:
            raise BenchError(f"{key} printed twice")
        vals[key] = value
    missing = [k for k in OP_KEYS + ("y",) if k not in vals]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)} in ngspice's output")
    return vals


def figures(vals, f_hz=F_HZ):
    """[(name, value)] of the pair's figures; an unbalanced operating point or
    a polarity other than +1 or -1 is a BenchError."""
    pol = vals["polarity"]
    if pol not in (1.0, -1.0):
        raise BenchError(f"polarity {pol:g}: +1 (nfet) or -1 (pfet)")
    gm_a, gm_b = vals["gm_a"], vals["gm_b"]
    if not gm_a > 0 or abs(gm_a - gm_b) > BALANCE_REL * gm_a:
        raise BenchError(f"the sides' gm are {gm_a:g} and {gm_b:g} S: the operating point is not balanced")
    y = vals["y"]
    w = 2 * math.pi * f_hz
    out = [("g_diff_ms", y.real * 1e3), ("gm_ms", gm_a * 1e3), ("gds_ms", vals["gds_a"] * 1e3),
           ("c_diff_ff", y.imag / w * 1e15), ("id_ma", pol * vals["id_p"] * 1e3),
           ("vcm_v", vals["vcm"]), ("vs_v", vals["vs"])]
    if pol < 0:
        out.append(("headroom_v", vals["vdd"] - vals["vs"]))
    return out


def run(cell, netlist_path, header_path, out_dir, vdd_v, cm):
    """The deck written into out_dir and run; the figures."""
    netlist_path, header_path = Path(netlist_path), Path(header_path)
    for what, p in (("netlist", netlist_path), ("header", header_path)):
        if not p.is_file():
            raise BenchError(f"the {what} {p} is missing")
    text = netlist_path.read_text()
    ports = ports_of(text, cell)
    if ports != PORTS:
        raise BenchError(f"ports {' '.join(ports)}: a pair has {' '.join(PORTS)}")
    model, sides = sides_of(devices_of(text, cell))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = out_dir / "pair.sp"
    deck.write_text(deck_text(cell, model, sides, netlist_path, header_path, vdd_v, cm))
    return figures(parse(run_ngspice(deck, out_dir / "pair.log")))


def main(argv):
    usage = __doc__.strip().splitlines()[-1]
    try:
        if len(argv) == 2 and argv[0] == "--parse":
            figs = figures(parse(Path(argv[1]).read_text()))
        elif len(argv) == 3 and argv[1] == "--cm":
            cm = parse_cm(argv[2])
            figs = run(argv[0], env("SIGNOFF_NETLIST"), env("SIGNOFF_HEADER"), env("SIGNOFF_DIR"),
                       vdd_of_env(), cm)
        else:
            print(usage, file=sys.stderr)
            return 2
    except (BenchError, OSError) as e:
        print(f"pair bench: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
