"""The pnp bench of signoff/primitives.toml (a command bench; signoff runs it
once for each corner, on a cell that holds one common-centroid group,
chitank.primitives.pnp: the group's own cell, or chitank.primitives.
bias_devices, whose resistors' ports are tied to 0 V).

On the cell as extracted (SIGNOFF_NETLIST, with the kit's models from
SIGNOFF_HEADER) it writes one ngspice deck into SIGNOFF_DIR: base B and
collector C at 0 V, each emitter fed I_E_A (10 uA) by an ideal current
source, as the diode-connected pnp of a bandgap: the single device (E1)
carries 10 uA, the count others (E<count>) 10 uA together, 1/count each.
The group's ports are picked out of the cell's by name: E1, one E<count>
(count at least 2), B and C; every other port (a resistor's end) is tied to
0 V, the substrate, so that no node floats. One operating point gives VBE
of each:

    dVBE = VBE1 - VBE<count>,  ideal (k T / q) ln(count)

at the corner's temperature T (SIGNOFF_TEMP, which must equal the header's
.temp), k and q the SI's exact constants.

It prints vbe1_v, vbe<count>_v (vbe8_v for the 1:8 group), dvbe_mv,
dvbe_ideal_mv, dvbe_err_pct (100 (dVBE - ideal) / ideal) and temp_c. It
exits non-zero on an ngspice error, an operating point that ngspice reached
only past a singular matrix or failed stepping (chitank.bench.res.
converged), a value missing, printed twice or unparsed, a cell whose ports
hold no group (E1, one E<count>, B and C), a VBE outside VBE_RANGE_V (no
forward-biased silicon junction at 10 uA: an open or shorted emitter), a
header whose .temp differs from SIGNOFF_TEMP, or a dVBE that is not
positive.

The figures of a saved ngspice output (a pnp_op.log) are judged again by

    python3 -m chitank.bench.pnp --parse LOG COUNT TEMP_C

    python3 -m chitank.bench.pnp CELL
"""
import math
import re
import sys
from pathlib import Path

from chitank.bench import BenchError, env
from chitank.bench.bank import ports_of, run_ngspice
from chitank.bench.res import converged

I_E_A = 10e-6                # into E1, and into the count others together
VBE_RANGE_V = (0.3, 1.2)     # a forward-biased silicon junction at 10 uA, any corner of -40 to 125 C
K_J_PER_K = 1.380649e-23     # Boltzmann constant (SI, exact)
Q_C = 1.602176634e-19        # elementary charge (SI, exact)
ZERO_C_K = 273.15
LINE = "pnp_vbe"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GROUP_PORTS = ("E1", "B", "C")


def count_of_ports(ports):
    """The group's count from the cell's ports: E1, B and C each once, and
    one E<count>, count at least 2; other ports may be there too."""
    many = [int(m.group(1)) for p in ports for m in [re.fullmatch(r"E([1-9]\d*)", p)] if m and p != "E1"]
    missing = [p for p in GROUP_PORTS if p not in ports]
    twice = sorted({p for p in ports if ports.count(p) > 1})
    if missing or twice or len(many) != 1:
        why = (f"no {' '.join(missing)}" if missing else f"{' '.join(twice)} twice" if twice
               else f"{len(many)} ports E<count> with count at least 2, not one")
        raise BenchError(f"ports {' '.join(ports)}: a pnp group has E1, one E<count>, B and C ({why})")
    return many[0]


def nodes_of_ports(ports, count):
    """The deck's node for each port, in order: e1 and en for the emitters,
    0 for B, C and every other port."""
    return [{"E1": "e1", f"E{count}": "en"}.get(p, "0") for p in ports]


def dvbe_ideal_v(temp_c, count):
    """(k T / q) ln(count) at temp_c."""
    return K_J_PER_K * (temp_c + ZERO_C_K) / Q_C * math.log(count)


def header_temp_c(header_text):
    """The temperature of the header's one .temp line."""
    temps = re.findall(r"^\s*\.temp\s+(" + _NUM + r")\s*$", header_text, re.M | re.I)
    if len(temps) != 1:
        raise BenchError(f"the header has {len(temps)} .temp lines, not one")
    return float(temps[0])


def deck_text(cell, ports, netlist_path, header_path, i_e_a=I_E_A):
    """The ngspice deck: one op, printed as 'pnp_vbe VBE1 VBE<count>' (V)."""
    count = count_of_ports(ports)
    tied = [p for p in ports if p not in ("E1", f"E{count}")]
    return "\n".join([
        f"* pnp bench: {cell}, {' '.join(tied)} at 0 V, {i_e_a:g} A into E1 and {i_e_a:g} A into E{count} "
        f"({count} devices)",
        f".include {Path(header_path).resolve()}",
        f".include {Path(netlist_path).resolve()}",
        f"X1 {' '.join(nodes_of_ports(ports, count))} {cell}",
        f"I1 0 e1 dc {i_e_a:g}",
        f"IN 0 en dc {i_e_a:g}",
        ".control",
        "set num_threads=1",
        "op",
        f"echo {LINE} $&v(e1) $&v(en)",
        ".endc",
        ".end"]) + "\n"


def parse(text):
    """(VBE1, VBE<count>) in V from ngspice's output: exactly one 'pnp_vbe
    V1 VN' line; none, two, or one that does not parse is a BenchError."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != LINE:
            continue
        if len(words) != 3 or not all(re.fullmatch(_NUM, w) for w in words[1:]):
            raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
        found.append((float(words[1]), float(words[2])))
    if not found:
        raise BenchError(f"no {LINE} line in ngspice's output")
    if len(found) > 1:
        raise BenchError(f"{LINE} printed {len(found)} times")
    return found[0]


def figures(vbe1_v, vben_v, count, temp_c):
    """[(name, value)]; a VBE outside VBE_RANGE_V or a dVBE that is not
    positive is a BenchError."""
    lo, hi = VBE_RANGE_V
    for name, v in (("E1", vbe1_v), (f"E{count}", vben_v)):
        if not lo <= v <= hi:
            raise BenchError(f"VBE of {name} = {v:g} V is outside {lo:g} to {hi:g} V: no forward-biased "
                             "junction at 10 uA (an open or shorted emitter?)")
    dvbe = vbe1_v - vben_v
    if dvbe <= 0:
        raise BenchError(f"dVBE = {dvbe * 1e3:g} mV: the single device must sit above the {count}")
    ideal = dvbe_ideal_v(temp_c, count)
    return [("vbe1_v", vbe1_v), (f"vbe{count}_v", vben_v), ("dvbe_mv", dvbe * 1e3),
            ("dvbe_ideal_mv", ideal * 1e3), ("dvbe_err_pct", 100 * (dvbe - ideal) / ideal), ("temp_c", temp_c)]


def run(cell, netlist_path, header_path, out_dir, temp_c):
    """The deck written into out_dir and run; the figures."""
    netlist_path, header_path = Path(netlist_path), Path(header_path)
    for what, p in (("netlist", netlist_path), ("header", header_path)):
        if not p.is_file():
            raise BenchError(f"the {what} {p} is missing")
    ports = ports_of(netlist_path.read_text(), cell)
    count = count_of_ports(ports)
    t_head = header_temp_c(header_path.read_text())
    if abs(t_head - temp_c) > 1e-9:
        raise BenchError(f"the header's .temp {t_head:g} differs from SIGNOFF_TEMP {temp_c:g}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = out_dir / "pnp_op.sp"
    deck.write_text(deck_text(cell, ports, netlist_path, header_path))
    text = converged(run_ngspice(deck, out_dir / "pnp_op.log"))
    return figures(*parse(text), count, temp_c)


def _number(name, text):
    try:
        v = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(v):
        raise BenchError(f"{name} = {text!r} is not finite")
    return v


def _parse_only(log_path, count_text, temp_text):
    if not re.fullmatch(r"[1-9]\d*", count_text) or int(count_text) < 2:
        raise BenchError(f"COUNT = {count_text!r} is not a count of at least 2")
    return figures(*parse(converged(Path(log_path).read_text())), int(count_text), _number("TEMP_C", temp_text))


def main(argv):
    if not (len(argv) == 1 and not argv[0].startswith("-") or (len(argv) == 4 and argv[0] == "--parse")):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        if argv[0] == "--parse":
            figs = _parse_only(*argv[1:])
        else:
            figs = run(argv[0], env("SIGNOFF_NETLIST"), env("SIGNOFF_HEADER"), env("SIGNOFF_DIR"),
                       _number("SIGNOFF_TEMP", env("SIGNOFF_TEMP")))
    except (BenchError, OSError) as e:
        print(f"pnp bench: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
