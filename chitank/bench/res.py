"""The res bench of signoff/primitives.toml (a command bench; signoff runs it
once for each corner, on a cell with resistors' ports: the bias's devices,
chitank.primitives.bias_devices, ports RA1 RA2 RB1 RB2 beside the pnp
group's, or a resistor's own cell, R1 R2).

A resistor is a pair of ports R<X>1 and R<X>2 (X a letter or none). On the
cell as extracted (SIGNOFF_NETLIST, with the kit's models from
SIGNOFF_HEADER) it writes one ngspice deck into SIGNOFF_DIR: V_ACROSS_V
(0.1 V) from an ideal source on each R<X>1, each R<X>2 and every other port
(the substrate, the pnps' ports) at 0 V, so that the body sits at the
resistor's low end; one operating point gives the current out of each
source and

    R = V_ACROSS_V / I

printed as r_<x>_kohm (r_a_kohm, r_b_kohm; r_kohm for R1 R2). The resistors
are measured at once: they share no node but 0 V.

It exits non-zero on an ngspice error, an operating point that ngspice
reached only past a singular matrix or failed stepping (converged(): a node
left floating, such as a substrate that is no port of the cell), a cell with
no resistor's pair, a port R<X>1 without its R<X>2 (or the other way), a
value missing, printed twice or unparsed, a voltage across a resistor other
than the one applied, a current that is not positive (an open resistor, or
one the wrong way round) or an R above R_OPEN_OHM (1 Gohm: an open
resistor, held only by ngspice's gmin).

The figures of a saved ngspice output (a res_op.log) are judged again by

    python3 -m chitank.bench.res --parse LOG X,X (the pairs' letters, e.g. A,B)

    python3 -m chitank.bench.res CELL
"""
import math
import re
import sys
from pathlib import Path

from chitank.bench import BenchError, env
from chitank.bench.bank import ports_of, run_ngspice

V_ACROSS_V = 0.1
V_REL = 1e-6          # the voltage across, as printed, equals the applied one within this
R_OPEN_OHM = 1e9      # above this a resistor is taken for open: a thousandth of ngspice's default gmin's
                      # 1e12 ohm (gmin 1e-12 S), which alone holds an open resistor's node
LINE = "res_vi"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_END = re.compile(r"R([A-Z]?)([12])")
# what ngspice prints when a DC solution is found only by stepping round a singular matrix, or not at all
NO_CONVERGENCE = re.compile(r"singular matrix|stepping failed|no convergence|timestep too small", re.I)


def converged(text):
    """ngspice's output, unless it tells of a singular matrix or a failed
    stepping (BenchError with its first such line)."""
    for line in text.splitlines():
        if NO_CONVERGENCE.search(line):
            raise BenchError(f"ngspice did not converge cleanly: {line.strip()!r}")
    return text


def pairs_of_ports(ports):
    """The resistors' letters, in port order ("" for R1 R2): every R<X>1
    with its R<X>2. None, a lone end or an end twice is a BenchError."""
    ends = {}
    for p in ports:
        m = _END.fullmatch(p)
        if m:
            if m.group(2) in ends.get(m.group(1), set()):
                raise BenchError(f"port {p} twice")
            ends.setdefault(m.group(1), set()).add(m.group(2))
    if not ends:
        raise BenchError(f"ports {' '.join(ports)}: no resistor's pair R<X>1 R<X>2")
    lone = [f"R{x}{e}" for x, got in ends.items() for e in got if len(got) != 2]
    if lone:
        raise BenchError(f"ports {' '.join(ports)}: {' '.join(lone)} without the other end")
    return list(ends)


def figure_name(letter):
    return f"r_{letter.lower()}_kohm" if letter else "r_kohm"


def _tag(letter):
    """The deck's name part of a resistor: p<x>, or p for R1 R2."""
    return "p" + letter.lower()


def deck_text(cell, ports, netlist_path, header_path, v_v=V_ACROSS_V):
    """The ngspice deck: one op, each resistor printed as 'res_vi X V I'
    (V across it, A through it from R<X>1 to R<X>2; X '-' for R1 R2)."""
    letters = pairs_of_ports(ports)
    node = {f"R{x}1": f"r{_tag(x)}" for x in letters}
    nodes = [node.get(p, "0") for p in ports]
    tied = [p for p in ports if p not in node]
    lines = [f"* res bench: {cell}, {v_v:g} V across each resistor, {' '.join(tied)} at 0 V",
             f".include {Path(header_path).resolve()}",
             f".include {Path(netlist_path).resolve()}",
             f"X1 {' '.join(nodes)} {cell}"]
    lines += [f"V{_tag(x)} r{_tag(x)} 0 dc {v_v:g}" for x in letters]
    lines += [".control", "set num_threads=1", "op"]
    for x in letters:
        t = _tag(x)
        lines += [f"let i_{t} = -i(v{t})", f"let v_{t} = v(r{t})", f"echo {LINE} {x or '-'} $&v_{t} $&i_{t}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, letters):
    """{letter: (V, I)} from ngspice's output: one 'res_vi X V I' line for
    each letter; a line that does not parse, a letter twice, one missing or
    one not asked for is a BenchError."""
    want = {x or "-": x for x in letters}
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != LINE:
            continue
        if len(words) != 4 or words[1] not in want or not all(re.fullmatch(_NUM, w) for w in words[2:]):
            raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
        x = want[words[1]]
        if x in out:
            raise BenchError(f"resistor R{x} printed twice")
        out[x] = (float(words[2]), float(words[3]))
    missing = [f"R{x}" for x in letters if x not in out]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)} in ngspice's output")
    return out


def figures(vi, v_v=V_ACROSS_V):
    """[(r_<x>_kohm, value)] in the order of vi; a voltage other than v_v or
    a current that is not positive and finite is a BenchError."""
    out = []
    for x, (v, i) in vi.items():
        if abs(v - v_v) > V_REL * v_v:
            raise BenchError(f"R{x}: {v:g} V across it, not the {v_v:g} V applied")
        if not (math.isfinite(i) and i > 0):
            raise BenchError(f"R{x}: current {i:g} A at {v_v:g} V: an open resistor, or one the wrong way round")
        if v / i > R_OPEN_OHM:
            raise BenchError(f"R{x}: {v / i:g} ohm, above {R_OPEN_OHM:g} ohm: an open resistor")
        out.append((figure_name(x), v / i / 1e3))
    return out


def run(cell, netlist_path, header_path, out_dir):
    """The deck written into out_dir and run; the figures."""
    netlist_path, header_path = Path(netlist_path), Path(header_path)
    for what, p in (("netlist", netlist_path), ("header", header_path)):
        if not p.is_file():
            raise BenchError(f"the {what} {p} is missing")
    ports = ports_of(netlist_path.read_text(), cell)
    letters = pairs_of_ports(ports)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = out_dir / "res_op.sp"
    deck.write_text(deck_text(cell, ports, netlist_path, header_path))
    return figures(parse(converged(run_ngspice(deck, out_dir / "res_op.log")), letters))


def _letters(text):
    parts = text.split(",")
    if not all(re.fullmatch(r"[A-Z]?", p) for p in parts) or len(set(parts)) != len(parts):
        raise BenchError(f"{text!r}: give the pairs' letters, e.g. A,B (one empty name for R1 R2)")
    return parts


def main(argv):
    usage = __doc__.strip().splitlines()[-1]
    try:
        if len(argv) == 3 and argv[0] == "--parse":
            letters = _letters(argv[2])
            figs = figures(parse(converged(Path(argv[1]).read_text()), letters))
        elif len(argv) == 1 and not argv[0].startswith("-"):
            figs = run(argv[0], env("SIGNOFF_NETLIST"), env("SIGNOFF_HEADER"), env("SIGNOFF_DIR"))
        else:
            print(usage, file=sys.stderr)
            return 2
    except (BenchError, OSError) as e:
        print(f"res bench: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
