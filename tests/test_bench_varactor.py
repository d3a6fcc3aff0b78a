"""chitank.bench.varactor, the varactor pair's bench: second computations on
the library cell's schematic netlist at the kit's tt models (C at both ends of
VTUNE against the kit's model text evaluated here, the common mode against an
ngspice op written here), figures() on values set in the test, the parse of a saved output, and
its refusals (a garbled or short output, a missing log, netlist or variable,
ports that are not a varactor pair's, a garbled --cm, wrong argument counts),
each a non-zero exit with its message."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from chitank import tech
from chitank.bench import BenchError
from chitank.bench import varactor as bench
from chitank.bench.pair import TAIL_A
from chitank.cells import load
from chitank.primitives.varactor import VaractorPair, model_path
from spicerun import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
VDD_V = 1.8
CM = "nfet_lvt,5,0.15,32"      # the NMOS pair's side: the core's common mode
USAGE = "python3 -m chitank.bench.varactor CELL [--cm TYPE,W,L,FINGERS]"


def kit_dir():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined"
    assert (path / "sky130.lib.spice").is_file(), f"the kit's library is missing: {path}"
    return path


def library_varactor():
    cells = [c for c in load(ROOT / "designs" / "primitives" / "cells.toml") if isinstance(c, VaractorPair)]
    assert len(cells) == 1, [c.name for c in cells]
    return cells[0]


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """The kit's tt models, as signoff's header gives them at its tt corner."""
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(f"* tt\n.lib {kit_dir() / 'sky130.lib.spice'} tt\n.temp 27\n.param vdd={VDD_V:g}\n")
    return path


def env_of(netlist, header, tmp_path, vdd="1.8"):
    return {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_VDD": vdd}


def bench_cli(args, env_over):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over)
    return subprocess.run([sys.executable, "-m", "chitank.bench.varactor"] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def printed(stdout):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def cli_on_library(header, tmp_path, extra=()):
    """The bench from the command line on the library cell's schematic netlist:
    the cell, the completed run and its figures as printed."""
    cell = library_varactor()
    net = tmp_path / f"{cell.name}.spice"
    net.write_text(cell.schematic())
    r = bench_cli([cell.name, *extra], env_of(net, header, tmp_path))
    assert r.returncode == 0, r.stderr
    return cell, r, printed(r.stdout)


@pytest.fixture(scope="module")
def lib_run(header, tmp_path_factory):
    """The library's varactor pair, no --cm (P and N at VCM_V): the cell, the
    run, its figures and the saved log."""
    tmp = tmp_path_factory.mktemp("lib")
    cell, r, f = cli_on_library(header, tmp)
    return cell, r, f, tmp / "run" / "varactor_ac.log"


@pytest.fixture(scope="module")
def cm_run(header, tmp_path_factory):
    """The library's varactor pair with --cm nfet_lvt,5,0.15,32."""
    return cli_on_library(header, tmp_path_factory.mktemp("cm"), ["--cm", CM])[2]


# ------------------------------------------------------------ the kit's model text, evaluated

def spice_lines(text):
    """Lower-case lines, comment lines dropped, '+' continuations joined."""
    out = []
    for line in text.lower().splitlines():
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def assignments(line):
    return {k: v.strip("'") for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", line)}


class Scope:
    """Parameter values of the model's expressions, each evaluated when first
    asked for; agauss gives its nominal value (tt sets MC_MM_SWITCH to 0)."""
    FUNCS = {"sqrt": math.sqrt, "log": math.log, "cosh": math.cosh, "tanh": math.tanh, "exp": math.exp,
             "abs": abs, "max": max, "agauss": lambda nominal, _var, _sigma: nominal}

    def __init__(self, exprs):
        self.exprs, self.vals = exprs, {}

    def __getitem__(self, name):
        if name in self.FUNCS:
            return self.FUNCS[name]
        if name not in self.vals:
            self.vals[name] = self.eval(self.exprs[name])
        return self.vals[name]

    def eval(self, expr):
        return float(eval(expr, {"__builtins__": {}}, self))


def model_text(cell):
    """(the lines of the kit's .subckt of the varactor, a Scope of its
    parameters for one gate of the cell's schematic: the .lib tt section's
    .params, the corner's varactor parameters from corners/tt/nonfet.spice, the
    .subckt's defaults and .params, then the instance's w and l) and the
    instance count m of each side."""
    kit = kit_dir()
    lib = (kit / "sky130.lib.spice").read_text()
    tt = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt\b", lib, re.M | re.S).group(1)
    assert re.search(r"^\.include\s+corners/tt\.spice", tt, re.M)
    assert re.search(r'^\.include\s+"?tt/nonfet\.spice', (kit / "corners" / "tt.spice").read_text(), re.M)
    text = model_path(cell.model).read_text()
    sub = re.search(r"^\.subckt\s+" + re.escape(cell.model) + r"\s.*?^\.ends\b", text, re.M | re.S | re.I)
    assert sub, f"no .subckt {cell.model} in {model_path(cell.model)}"
    sub = spice_lines(sub.group(0))
    exprs = {}
    for line in spice_lines(tt) + spice_lines((kit / "corners" / "tt" / "nonfet.spice").read_text()):
        if line.startswith(".param"):
            exprs.update(assignments(line))
    exprs.update(assignments(sub[0]))          # .subckt name c0 c1 b w=.. l=.. vm=.. wc=.. lc=..
    for line in sub:
        if line.startswith(".param"):
            exprs.update(assignments(line))
    inst = re.findall(r"^XC[PN] \S+ VTUNE VSS " + re.escape(cell.model) + r" (.*)$", cell.schematic(), re.M)
    assert len(inst) == 2 and inst[0] == inst[1], cell.schematic()
    given = assignments(inst[0])
    exprs.update(w=given["w"], l=given["l"])
    return sub, Scope(exprs), int(given["m"])


def gate_parasitic_f(sub, scope):
    """The model's fixed capacitors from the gate c0 to b or c1: both are ac
    grounds in the bench (VSS at 0, VTUNE held by its source)."""
    caps = [m.groups() for m in (re.match(r"^c\w*\s+(\S+)\s+(\S+)\s+c\s*=\s*'?([^'\s]+)'?", ln) for ln in sub) if m]
    on_gate = [c for a, b, c in caps if {a, b} in ({"c0", "b"}, {"c0", "c1"})]
    assert on_gate, caps
    return sum(scope.eval(c) for c in on_gate)


def gate_c_f(sub, scope, vgw_v, h_v=1e-4):
    """dq/dV of the model's charge element (cg c0 p2 q='...') at V(c0) - V(p2)
    = vgw_v, by a central difference of the charge expression as written."""
    q = [m.group(1) for m in (re.match(r"^cg\s+c0\s+p2\s+q\s*=\s*'([^']*)'", ln) for ln in sub) if m]
    assert len(q) == 1, sub
    expr = re.sub(r"v\(c0\)\s*-\s*v\(p2\)", "vgw", q[0])
    assert "v(" not in expr, expr

    def charge(v):
        scope.vals["vgw"] = v
        return scope.eval(expr)
    return (charge(vgw_v + h_v) - charge(vgw_v - h_v)) / (2 * h_v)


# ------------------------------------------------------------ second computations

def test_least_c_at_vtune_vdd_from_the_model_text(lib_run):
    """At VTUNE = VDD the gate sits 0.9 V below its well (depletion): the
    model's charge element gives C = cmin (the .subckt's closed form cm0 +
    cm1 ld + cm2 wd + cm3 wd (ld - ldd) + cx3 wd ldd, at tt's cnwvc_tox,
    cdepmult, cintmult, dwc, dlc, dld), plus the fixed 0.15 fF from c0 to b.
    The pair is the two sides in series: C_diff = m (cmin + c_gate_b) / 2.
    The bench's c at the last point (and c_min_ff) within 2%. Here c_max is
    about 2.01 c_min, so a factor of 2 and a swapped end both land near c_max:
    the far end, c_vt0, is checked to be more than 1.5 times the hand value."""
    cell, _r, f, _log = lib_run
    sub, scope, m = model_text(cell)
    last = bench.POINTS - 1
    assert f[f"vt{last}_v"] == VDD_V and f["vcm_v"] == bench.VCM_V
    vgw_v = f["vcm_v"] - VDD_V
    assert gate_c_f(sub, scope, vgw_v) == pytest.approx(scope["cmin"], rel=1e-4)   # the closed form holds here
    hand_ff = m * (scope["cmin"] + gate_parasitic_f(sub, scope)) / 2 * 1e15
    assert f[f"c_vt{last}_ff"] == pytest.approx(hand_ff, rel=0.02), (f[f"c_vt{last}_ff"], hand_ff)
    assert f["c_min_ff"] == f[f"c_vt{last}_ff"]
    assert f["c_vt0_ff"] > 1.5 * hand_ff


def test_c_at_vtune_0_from_the_model_text(lib_run):
    """The other end, VTUNE = 0 (gate 0.9 V above its well, accumulation):
    dq/dV of the model's charge expression evaluated here, plus the fixed
    gate capacitor, m of them per side, two sides in series: the bench's
    c_vt0 within 2%, and c_max_ff is that point."""
    cell, _r, f, _log = lib_run
    sub, scope, m = model_text(cell)
    assert f["vt0_v"] == 0
    hand_ff = m * (gate_c_f(sub, scope, f["vcm_v"] - 0) + gate_parasitic_f(sub, scope)) / 2 * 1e15
    assert f["c_vt0_ff"] == pytest.approx(hand_ff, rel=0.02), (f["c_vt0_ff"], hand_ff)
    assert f["c_max_ff"] == f["c_vt0_ff"]


def test_common_mode_against_an_op_by_hand(cm_run, header, tmp_path):
    """With --cm nfet_lvt,5,0.15,32 the printed vcm_v is the VGS of a
    diode-connected sky130_fd_pr__nfet_01v8_lvt W 5 L 0.15 m 32, source and
    body at 0, fed TAIL_A / 2, from an ngspice op written here: within 1 mV."""
    deck = tmp_path / "cm_by_hand.sp"
    deck.write_text(f"* the common mode, written in the test\n.include {header}\n"
                    "XM d d 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 m=32\n"
                    f"IB 0 d dc {TAIL_A / 2:.9g}\n"
                    ".control\nset num_threads=1\nop\nprint v(d)\n.endc\n.end\n")
    m = re.search(r"^v\(d\)\s*=\s*([-+0-9.eE]+)", run_ngspice(deck), re.M)
    assert m
    assert cm_run["vcm_v"] == pytest.approx(float(m.group(1)), abs=1e-3)
    assert 0 < cm_run["vcm_v"] < bench.VCM_V


def test_common_mode_without_cm_is_vcm_v(lib_run):
    """Without --cm, P and N sit at VCM_V (0.9 V), and the bench prints it."""
    _cell, _r, f, _log = lib_run
    assert f["vcm_v"] == bench.VCM_V == 0.9


# ------------------------------------------------------------ figures() on values set in the test

W = 2 * math.pi * bench.F_HZ


def z_of(c_ff, q):
    """Z of a series R C of capacitance c_ff and quality q at F_HZ."""
    zi = -1 / (W * c_ff * 1e-15)
    return complex(-zi / q, zi)


@pytest.mark.parametrize("points", [[(300.0, 20.0), (150.0, 50.0)], [(150.0, 50.0), (300.0, 20.0)],
                                    [(200.0, 12.0), (300.0, 30.0), (150.0, 40.0)]])
def test_figures_by_hand(points):
    """c_min, c_max, c_range, c_ratio and q_min from points given as (C, Q),
    the larger C first, then last."""
    z = {"vcm": 0.7}
    z.update({k: (0.9 * k, z_of(c, q)) for k, (c, q) in enumerate(points)})
    f = dict(bench.figures(z))
    cs, qs = [c for c, _q in points], [q for _c, q in points]
    for k, (c, q) in enumerate(points):
        assert f[f"vt{k}_v"] == 0.9 * k
        assert f[f"c_vt{k}_ff"] == pytest.approx(c, rel=1e-9) and f[f"q_vt{k}"] == pytest.approx(q, rel=1e-9)
    assert f["c_min_ff"] == pytest.approx(min(cs), rel=1e-9) and f["c_max_ff"] == pytest.approx(max(cs), rel=1e-9)
    assert f["c_range_ff"] == pytest.approx(max(cs) - min(cs), rel=1e-9)
    assert f["c_ratio"] == pytest.approx(max(cs) / min(cs), rel=1e-9)
    assert f["q_min"] == pytest.approx(min(qs), rel=1e-9) and f["vcm_v"] == 0.7


@pytest.mark.parametrize("z, words", [(complex(0, -100), "Re Z = 0 ohm: no loss"),
                                      (complex(-1, -100), "Re Z = -1 ohm: no loss"),
                                      (complex(1, 0), "Im Z = 0 ohm gives a non-positive C"),
                                      (complex(1, 100), "Im Z = 100 ohm gives a non-positive C")])
def test_figures_refuse(z, words):
    with pytest.raises(BenchError, match=words):
        bench.figures({"vcm": 0.9, 0: (0.0, z_of(300, 20)), 1: (1.8, z)})


# ------------------------------------------------------------ the saved output

def test_saved_output_parses_to_the_same_figures(lib_run):
    """--parse LOG POINTS on the run's saved varactor_ac.log prints what the run printed."""
    _cell, r, f, log = lib_run
    p = bench_cli(["--parse", str(log), str(bench.POINTS)], {})
    assert p.returncode == 0, p.stderr
    assert p.stdout == r.stdout
    assert len(f) == 1 + 3 * bench.POINTS + 5


def _line_of(point):
    return r"^varactor_z " + str(point) + r" .*\n"


@pytest.mark.parametrize("name, edit, points, words", [
    ("missing_point.log", lambda t: re.sub(_line_of(5), "", t, flags=re.M), "19",
     r"no value for VTUNE point\(s\) 5 "),
    ("twice.log", lambda t: t + re.search(_line_of(5), t, re.M).group(0), "19", "VTUNE point 5 printed twice"),
    ("garbled.log", lambda t: re.sub(r"^(varactor_z 3 \S+ )(\S+)", r"\1\2V", t, flags=re.M), "19",
     "unparsed line from ngspice: 'varactor_z 3 "),
    ("nan.log", lambda t: re.sub(r"^(varactor_z 3 \S+ \S+ )\S+", r"\1nan", t, flags=re.M), "19",
     "unparsed line from ngspice: 'varactor_z 3 "),
    ("no_vcm.log", lambda t: re.sub(r"^varactor_vcm .*\n", "", t, flags=re.M), "19",
     r"no common mode \(varactor_vcm\)"),
    ("two_vcm.log", lambda t: t + "varactor_vcm 0.9\n", "19", "the common mode printed twice"),
    ("past.log", lambda t: t + "varactor_z 19 1.9 4.78 -180.7\n", "19", r"VTUNE point\(s\) 19 past the 19 points"),
    ("fewer_points.log", lambda t: t, "18", r"VTUNE point\(s\) 18 past the 18 points"),
    ("empty.log", lambda t: "", "19", r"no common mode \(varactor_vcm\)"),
])
def test_bad_output(lib_run, tmp_path, name, edit, points, words):
    """Each edit of the real saved output fails, in the module and from the command line."""
    _cell, _r, _f, log = lib_run
    path = tmp_path / name
    path.write_text(edit(log.read_text()))
    with pytest.raises(BenchError, match=words):
        bench.figures(bench.parse(path.read_text(), int(points)))
    r = bench_cli(["--parse", str(path), points], {})
    assert r.returncode == 1 and re.search(words, r.stderr), r.stderr


@pytest.mark.parametrize("points", ["x", "1", "0", "-3", "2.5"])
def test_garbled_points(lib_run, points):
    _cell, _r, _f, log = lib_run
    r = bench_cli(["--parse", str(log), points], {})
    assert r.returncode == 1 and "is not a count of at least 2" in r.stderr, r.stderr


def test_missing_log(tmp_path):
    r = bench_cli(["--parse", str(tmp_path / "none.log"), "19"], {})
    assert r.returncode == 1 and "none.log" in r.stderr, r.stderr


# ------------------------------------------------------------ refusals

def test_missing_netlist_variable(tmp_path, header):
    e = env_of("x", header, tmp_path)
    del e["SIGNOFF_NETLIST"]
    r = bench_cli(["v"], e)
    assert r.returncode == 1 and "SIGNOFF_NETLIST is not set" in r.stderr, r.stderr


def test_missing_netlist_file(tmp_path, header):
    r = bench_cli(["v"], env_of(tmp_path / "none.spice", header, tmp_path))
    assert r.returncode == 1 and "none.spice is missing" in r.stderr, r.stderr


@pytest.mark.parametrize("ports", ["N P VTUNE VSS", "P N VTUNE", "P N VSS VTUNE", "P N VTUNE VSS B"])
def test_ports_not_a_varactor_pairs(tmp_path, header, ports):
    net = tmp_path / "ports.spice"
    net.write_text(f".subckt v2 {ports}\nXCP P VTUNE VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=2\n.ends\n")
    r = bench_cli(["v2"], env_of(net, header, tmp_path))
    assert r.returncode == 1 and "a varactor pair has P N VTUNE VSS" in r.stderr, r.stderr
    assert not (tmp_path / "run" / "varactor_ac.log").exists()


def test_no_such_cell(tmp_path, header):
    net = tmp_path / "other.spice"
    net.write_text(library_varactor().schematic())
    r = bench_cli(["v3"], env_of(net, header, tmp_path))
    assert r.returncode == 1 and "no .subckt v3 in the netlist" in r.stderr, r.stderr


@pytest.mark.parametrize("cm", ["nokit,5,0.15,32", "nfet_lvt,x,0.15,32", "nfet_lvt,5,0.15", "nfet_lvt,5,0.15,0",
                                "pfet_lvt,5,0.15,32", "nfet_lvt,-5,0.15,32"])
def test_garbled_common_mode_device(tmp_path, header, cm):
    cell = library_varactor()
    net = tmp_path / f"{cell.name}.spice"
    net.write_text(cell.schematic())
    r = bench_cli([cell.name, "--cm", cm], env_of(net, header, tmp_path))
    assert r.returncode == 1 and f"--cm {cm!r}" in r.stderr, r.stderr
    assert not (tmp_path / "run").exists()


def test_garbled_vdd(tmp_path, header):
    r = bench_cli(["v"], env_of(header, header, tmp_path, vdd="high"))
    assert r.returncode == 1 and "SIGNOFF_VDD = 'high' is not a number" in r.stderr, r.stderr


@pytest.mark.parametrize("args", [[], ["v", "--cm"], ["--parse", "x.log"], ["v", "x", "y"],
                                  ["v", "--cm", CM, "x"], ["--parse", "x.log", "19", "x"]])
def test_usage(args):
    r = bench_cli(args, {})
    assert r.returncode == 2 and USAGE in r.stderr, r.stderr


def test_usage_parse_alone():
    """A lone '--parse' has the shape of 'CELL'; the first draw of main() took
    it past its usage check and ended on an IndexError traceback."""
    r = bench_cli(["--parse"], {})
    assert r.returncode == 2 and USAGE in r.stderr, r.stderr
