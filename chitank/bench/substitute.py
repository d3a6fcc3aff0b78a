"""Puts the inductor model's series branch into an extracted spiral netlist in
place of the met5 marker resistor (architecture, section 5):

- exactly one marker device (a sky130_fd_pr__res_generic_m5) or it fails;
- every other extracted resistor between pieces of the marker's two nets is
  removed and its pieces joined, so that no wire resistance is counted twice
  (second review, case 6);
- the branch goes in as at least 4 equal sections, and every capacitor of the
  spiral's net (the marker node with the larger capacitance: Magic puts all the
  spiral's metal on that net) is spread over the branch's sections + 1 nodes,
  half weight at the two ends (second review, case 2).
"""
import re

from chitank.bench import BenchError

MARKER_MODEL = "sky130_fd_pr__res_generic_m5"


def _value(tok):
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok)
    if not m:
        raise BenchError(f"capacitor value {tok!r} is not a number this parser reads")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    unit = m.group(2).lower()
    if unit not in scale:
        raise BenchError(f"capacitor value {tok!r}: unit {unit!r} is not read")
    return float(m.group(1)) * scale[unit]


def _subckt(text, cell):
    lines = text.replace("\n+", " ").splitlines()
    start = end = None
    for i, line in enumerate(lines):
        t = line.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            start = i
        elif start is not None and t and t[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise BenchError(f"no complete .subckt {cell} in the netlist")
    return lines, start, end


def substitute(text, cell, branch_subckt, branch_name, sections):
    """The netlist text with the marker of .subckt CELL replaced by
    X... <spiral net> <other net> N1..N(sections-1) BRANCH_NAME."""
    if sections < 4:
        raise BenchError(f"sections = {sections}: at least 4 (second review, case 2)")
    lines, start, end = _subckt(text, cell)
    body = lines[start + 1:end]
    markers = [i for i, l in enumerate(body)
               if l[:1] in "rR" and MARKER_MODEL in l.split()[3:4]]
    if len(markers) != 1:
        raise BenchError(f"{len(markers)} marker devices ({MARKER_MODEL}) in {cell}, not exactly one")
    mk = body[markers[0]].split()
    n1, n2 = mk[1], mk[2]

    def family(net):
        """The pieces of a net: NET and NET__k (signoff help spec: with "rc", a
        net's other pieces are NET__*)."""
        base = re.sub(r"__\d+$", "", net)
        return lambda x: x == base or re.fullmatch(re.escape(base) + r"__\d+", x) is not None

    # join the pieces of each marker net: drop the wire resistors between them
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    kept = []
    for i, l in enumerate(body):
        t = l.split()
        if i == markers[0] or not t or t[0].startswith("*"):
            continue
        if t[0][:1] in "rR":
            a, b = t[1], t[2]
            for fam in (family(n1), family(n2)):
                if fam(a) and fam(b):
                    parent[find(a)] = find(b)
                    break
            else:
                if family(n1)(a) or family(n1)(b) or family(n2)(a) or family(n2)(b):
                    raise BenchError(f"resistor {t[0]} joins a spiral net to another net: not read")
                kept.append(t)
            continue
        kept.append(t)
    root1, root2 = find(n1), find(n2)
    n1, n2 = (re.sub(r"__\d+$", "", x) for x in (n1, n2))  # a joined net takes its base name
    if n1 == n2 or root1 == root2:
        raise BenchError(f"the marker's two ends are pieces of one net {n1}: the spiral is shorted")

    def net(x):
        r = find(x)
        return n1 if r == root1 else n2 if r == root2 else x

    caps = {n1: 0.0, n2: 0.0}
    out = []
    for t in kept:
        t = [t[0]] + [net(x) for x in t[1:3]] + t[3:] if t[0][:1] in "cCrR" else t
        if t[0][:1] in "cC" and len(t) >= 4:
            a, b = t[1], t[2]
            c = _value(t[3])
            if a in caps and b not in caps:
                caps[a] += c
            elif b in caps and a not in caps:
                caps[b] += c
        out.append(t)
    spiral = n1 if caps[n1] >= caps[n2] else n2
    other = n2 if spiral == n1 else n1
    inner = [f"{cell}_N{k}" for k in range(1, sections)]
    nodes = [spiral] + inner + [other]
    weights = [0.5] + [1.0] * (sections - 1) + [0.5]
    weights = [w_ / sections for w_ in weights]
    new_body = []
    for t in out:
        far = t[2] if len(t) >= 4 and t[1] == spiral else t[1] if len(t) >= 4 and t[2] == spiral else None
        if t[0][:1] in "cC" and far is not None and far not in (spiral, other):
            c = _value(t[3])
            for k, (node, w_) in enumerate(zip(nodes, weights)):
                new_body.append(f"{t[0]}_s{k} {node} {far} {c * w_:.6g}")
        else:
            new_body.append(" ".join(t))
    new_body.append(f"XBRANCH {spiral} {other} {' '.join(inner)} {branch_name}")
    result = lines[:start] + [branch_subckt.rstrip("\n")] + [lines[start]] + new_body + lines[end:]
    return "\n".join(result) + "\n", spiral, other, caps[spiral]
