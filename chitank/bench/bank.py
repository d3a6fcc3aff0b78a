"""The bank bench of signoff/primitives.toml (a command bench; signoff runs it
once for each corner, on one MIM bank cell).

On the bank as extracted (SIGNOFF_NETLIST, with the kit's models from
SIGNOFF_HEADER) it writes one ngspice deck into SIGNOFF_DIR that sets, for
every code, each bit line B<k> to 0 or SIGNOFF_VDD (a .control loop with
alter), runs an ac analysis at 2.44 GHz and prints the differential
impedance Z between P and N: a 1 A ac current from N into P, VSS at 0. From Z:

    C = -1 / (omega Im Z),   Q = -Im Z / Re Z

It prints c_code<k>_ff and q_code<k> for each code, c_min_ff, c_max_ff,
c_ratio (c_max / c_min), q_min (the least Q over all codes) and code_order (1
when C rises with the code, else 0). It exits non-zero on an ngspice error, a
value missing or unparsed, a non-positive C or a non-positive Re Z.

P and N have no DC path but through the MIMs; the deck gives each a 1 Tohm
resistor to 0 for the operating point. Against a bank of some 100 fF their
loss is omega R C, about 1e9, far past any Q that the bank has.

The figures of a saved ngspice output (a bank_ac.log) are judged again by

    python3 -m chitank.bench.bank --parse LOG BITS

    python3 -m chitank.bench.bank CELL
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from chitank.bench import BenchError, env

F_HZ = 2.44e9
R_DC_OHM = 1e12
NGSPICE_TIMEOUT_S = 600
LINE = "bank_z"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def ports_of(text, cell):
    """The ports of .subckt cell in a netlist (continuation lines joined)."""
    for line in text.replace("\n+", " ").splitlines():
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    raise BenchError(f"no .subckt {cell} in the netlist")


def bits_of_ports(ports):
    """The bank's bit count from its ports: P N VSS B0 .. B<k-1>, in that order."""
    k = len(ports) - 3
    want = ["P", "N", "VSS"] + [f"B{i}" for i in range(k)]
    if k < 1 or ports != want:
        raise BenchError(f"ports {' '.join(ports)}: a bank has P N VSS B0 .. B<k-1>")
    return k


def deck_text(cell, bits, netlist_path, header_path, vdd_v, f_hz=F_HZ):
    """The ngspice deck: every code in one run, each printed as
    'bank_z CODE RE IM' (ohm)."""
    nodes = " ".join(["p", "n", "0"] + [f"b{i}" for i in range(bits)])
    lines = [f"* bank bench: {cell}, differential Z from P to N at {f_hz:g} Hz, codes 0 to {2 ** bits - 1}",
             f".include {Path(header_path).resolve()}",
             f".include {Path(netlist_path).resolve()}",
             f"X1 {nodes} {cell}"]
    lines += [f"VB{i} b{i} 0 dc 0" for i in range(bits)]
    lines += ["I1 n p dc 0 ac 1",
              f"RDCP p 0 {R_DC_OHM:g}",
              f"RDCN n 0 {R_DC_OHM:g}",
              ".control",
              "set num_threads=1",
              "let code = 0",
              f"while code < {2 ** bits}"]
    for i in range(bits):
        lines += [f"  let vb = floor(code / {2 ** i}) % 2 * {vdd_v:g}",
                  f"  alter vb{i} dc = $&vb"]
    lines += [f"  ac lin 1 {f_hz:g} {f_hz:g}",
              "  let zr = real(v(p) - v(n))",
              "  let zi = imag(v(p) - v(n))",
              f"  echo {LINE} $&code $&zr $&zi",
              "  let code = code + 1",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, log_path):
    """ngspice -b on one thread; its output. A failed run is a BenchError."""
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        r = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT_S, cwd=Path(deck_path).parent, env=environ)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s on {deck_path}") from None
    out = r.stdout + r.stderr
    Path(log_path).write_text(out)
    if r.returncode != 0 or re.search(r"^\s*Error\b|\berror:", out, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck_path} (exit {r.returncode}); see {log_path}")
    return out


def parse(text, bits):
    """{code: complex Z} from ngspice's output: one 'bank_z CODE RE IM' line
    for every code 0 .. 2^bits - 1; a line that does not parse, a code
    twice or a code missing is a BenchError."""
    z = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != LINE:
            continue
        if len(words) != 4 or not re.fullmatch(r"\d+", words[1]) or not all(
                re.fullmatch(_NUM, w) for w in words[2:]):
            raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
        code = int(words[1])
        if code in z:
            raise BenchError(f"code {code} printed twice")
        z[code] = complex(float(words[2]), float(words[3]))
    missing = [c for c in range(2 ** bits) if c not in z]
    if missing:
        raise BenchError(f"no value for code(s) {', '.join(map(str, missing))} in ngspice's output")
    extra = sorted(set(z) - set(range(2 ** bits)))
    if extra:
        raise BenchError(f"code(s) {', '.join(map(str, extra))} past the {bits} bits")
    return z


def figures(z_by_code, f_hz=F_HZ):
    """[(name, value)] of the bank's figures from Z per code; a non-positive C
    or Re Z is a BenchError."""
    w = 2 * math.pi * f_hz
    out, c_ff, q = [], {}, {}
    for code in sorted(z_by_code):
        z = z_by_code[code]
        if z.imag >= 0:
            raise BenchError(f"code {code}: Im Z = {z.imag:g} ohm gives a non-positive C")
        if z.real <= 0:
            raise BenchError(f"code {code}: Re Z = {z.real:g} ohm: no loss, Q is not defined")
        c_ff[code] = -1.0 / (w * z.imag) * 1e15
        q[code] = -z.imag / z.real
    for code in sorted(c_ff):
        out.append((f"c_code{code}_ff", c_ff[code]))
        out.append((f"q_code{code}", q[code]))
    codes = sorted(c_ff)
    c_min, c_max = min(c_ff.values()), max(c_ff.values())
    order = all(c_ff[a] < c_ff[b] for a, b in zip(codes, codes[1:]))
    out += [("c_min_ff", c_min), ("c_max_ff", c_max), ("c_ratio", c_max / c_min),
            ("q_min", min(q.values())), ("code_order", 1 if order else 0)]
    return out


def run(cell, netlist_path, header_path, out_dir, vdd_v):
    """The deck written into out_dir and run; the figures."""
    netlist_path, header_path = Path(netlist_path), Path(header_path)
    for what, p in (("netlist", netlist_path), ("header", header_path)):
        if not p.is_file():
            raise BenchError(f"the {what} {p} is missing")
    bits = bits_of_ports(ports_of(netlist_path.read_text(), cell))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = out_dir / "bank_ac.sp"
    deck.write_text(deck_text(cell, bits, netlist_path, header_path, vdd_v))
    text = run_ngspice(deck, out_dir / "bank_ac.log")
    return figures(parse(text, bits))


def vdd_of_env():
    v = env("SIGNOFF_VDD")
    try:
        vdd = float(v)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {v!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD = {v!r} is not a supply")
    return vdd


def _parse_only(log_path, bits_text):
    if not re.fullmatch(r"[1-9]\d*", bits_text):
        raise BenchError(f"BITS = {bits_text!r} is not a bit count")
    return figures(parse(Path(log_path).read_text(), int(bits_text)))


def main(argv):
    if not (len(argv) == 1 or (len(argv) == 3 and argv[0] == "--parse")):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        if argv[0] == "--parse":
            figs = _parse_only(argv[1], argv[2])
        else:
            figs = run(argv[0], env("SIGNOFF_NETLIST"), env("SIGNOFF_HEADER"), env("SIGNOFF_DIR"), vdd_of_env())
    except (BenchError, OSError) as e:
        print(f"bank bench: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
