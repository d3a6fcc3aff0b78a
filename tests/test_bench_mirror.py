"""chitank.bench.mirror, the tail mirror's bench: second computations on the
schematic netlists, the kit's tt models, no mismatch (the ratio at matched
VSD against the drawn W ratio, and both ratios against a second ngspice run
of the kit's devices written in the test), the parse of a saved output, and its
refusals (no netlist, a deck that ngspice refuses, an output with a value
missing or garbled, ports or devices that are not a mirror's, a garbled
VSD or VDD), each a non-zero exit with its message."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from chitank import tech
from chitank.bench import BenchError
from chitank.bench import mirror as bench
from chitank.cells import load
from chitank.primitives.mirror import Mirror
from spicerun import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
VDD_V = 1.8
VSD_V = 0.25


def kit_lib():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"the kit's library is missing: {path}"
    return path


def library_mirror():
    cells = [c for c in load(ROOT / "designs" / "primitives" / "cells.toml") if isinstance(c, Mirror)]
    assert len(cells) == 1, [c.name for c in cells]
    return cells[0]


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """The kit's tt models, mismatch off, as signoff's header gives them at its tt corner."""
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(f"* tt\n.lib {kit_lib()} tt\n.temp 27\n.param vdd={VDD_V:g}\n")
    return path


def on_schematic(cell, header, tmp_path, vsd_v=VSD_V):
    net = tmp_path / f"{cell.name}.spice"
    net.write_text(cell.schematic())
    return dict(bench.run(cell.name, net, header, tmp_path / "run", VDD_V, vsd_v))


@pytest.fixture(scope="module")
def lib_run(header, tmp_path_factory):
    """The library's mirror on its schematic: figures and the saved log."""
    tmp = tmp_path_factory.mktemp("lib")
    cell = library_mirror()
    return cell, on_schematic(cell, header, tmp), tmp / "run" / "mirror.log"


def bench_cli(args, env_over):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over)
    return subprocess.run([sys.executable, "-m", "chitank.bench.mirror"] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


# ------------------------------------------------------------ second computations

def test_matched_ratio_is_the_drawn_w_ratio(lib_run):
    """With OUT at the diode's own voltage, I(OUT) / I(IN) is the drawn W
    ratio, 4, within 2%; the bench reads 4 from the netlist's W and m."""
    cell, f, _log = lib_run
    assert cell.drawn_ratio() == 4
    assert f["w_ratio"] == pytest.approx(cell.drawn_ratio(), rel=1e-9)
    assert f["ratio_matched"] == pytest.approx(cell.drawn_ratio(), rel=0.02), f
    assert f["iin_ma"] == pytest.approx(bench.IIN_A * 1e3, rel=1e-6)
    assert f["iout_ma"] == pytest.approx(f["ratio"] * f["iin_ma"], rel=1e-6)
    assert f["vsd_out_v"] == VSD_V


@pytest.mark.parametrize("ratio, nf", [(2, 2), (6, 4)])
def test_matched_ratio_follows_the_drawn_ratio(header, tmp_path, ratio, nf):
    cell = Mirror("pfet", ratio, 5, 1, nf)
    f = on_schematic(cell, header, tmp_path)
    assert f["w_ratio"] == ratio and f["ratio_matched"] == pytest.approx(ratio, rel=0.02), f


def hand_run(tmp_path, cell, vsd_v):
    """A second ngspice run, written here: the kit's device as a diode of nf
    fingers fed 0.75 mA and ratio x nf fingers with the gate on it, OUT at
    VDD - vsd_v, then at the diode's voltage: both ratios and the diode's VSD."""
    deck = tmp_path / "hand.sp"
    w, l_, nf, n = cell.w_um, cell.l_um, cell.nf, cell.ratio
    deck.write_text(
        f"* mirror, written in the test\n.lib {kit_lib()} tt\n.temp 27\n"
        f"VDD vdd 0 {VDD_V:g}\nXD g g vdd vdd {cell.model} W={w:g} L={l_:g} nf=1 m={nf}\n"
        f"XO o g vdd vdd {cell.model} W={w:g} L={l_:g} nf=1 m={n * nf}\n"
        f"IREF g 0 {bench.IIN_A:g}\nVO o 0 {VDD_V - vsd_v:.9g}\n"
        ".control\nset num_threads=1\nop\nlet r_held = i(vo) / " + f"{bench.IIN_A:g}\n"
        f"let vsd_in = {VDD_V:g} - v(g)\nprint r_held vsd_in\nlet vg = v(g)\nalter vo dc = $&vg\nop\n"
        f"let r_matched = i(vo) / {bench.IIN_A:g}\nprint r_matched\n.endc\n.end\n")
    out = run_ngspice(deck)
    vals = {}
    for key in ("r_held", "vsd_in", "r_matched"):
        m = re.search(r"^" + key + r"\s*=\s*([-+0-9.eE]+)", out, re.M)
        assert m, out
        vals[key] = float(m.group(1))
    return vals


def test_ratios_against_a_run_by_hand(lib_run, tmp_path):
    """The bench's ratio at the held VSD, at matched VSD and the diode's VSD
    agree with the deck written in the test within 0.1% (1 mV)."""
    cell, f, _log = lib_run
    hand = hand_run(tmp_path, cell, VSD_V)
    assert f["ratio"] == pytest.approx(hand["r_held"], rel=1e-3)
    assert f["ratio_matched"] == pytest.approx(hand["r_matched"], rel=1e-3)
    assert hand["r_matched"] == pytest.approx(4, rel=0.02)
    assert f["vsd_in_v"] == pytest.approx(hand["vsd_in"], abs=1e-3)


def test_held_vsd_costs_current_and_vsd_95_holds_it(lib_run):
    """At a VSD below the diode's the output gives less than at matched VSD,
    and vsd_95_v lies between 0 and the held VSD when the held ratio keeps 95%."""
    _cell, f, _log = lib_run
    assert f["vsd_out_v"] < f["vsd_in_v"]
    assert f["ratio"] < f["ratio_matched"]
    assert f["ratio"] >= bench.KEEP * f["ratio_matched"]
    assert 0 < f["vsd_95_v"] <= f["vsd_out_v"]


def test_ratio_falls_in_triode(header, tmp_path, lib_run):
    """Held at 50 mV the output is in triode: the ratio far below 4."""
    cell, f, _log = lib_run
    low = on_schematic(cell, header, tmp_path, vsd_v=0.05)
    assert low["ratio"] < 0.8 * f["ratio"]
    assert low["vsd_95_v"] == pytest.approx(f["vsd_95_v"])


def test_nfet_mirror(header, tmp_path):
    """The same bench about VSS: an nfet mirror's matched ratio is its W ratio."""
    f = on_schematic(Mirror("nfet", 4, 5, 1, 2), header, tmp_path)
    assert f["ratio_matched"] == pytest.approx(4, rel=0.02) and 0 < f["vsd_in_v"] < VDD_V, f


def test_deck(tmp_path):
    text = bench.deck_text("cell", -1, 4.0, tmp_path / "n.spice", tmp_path / "h.spice", 1.62, 0.25)
    assert "set num_threads=1" in text and "IIN inx 0 dc 0.00075" in text and "VOUT out 0 dc 1.37" in text
    assert "VS s 0 dc 1.62" in text and "VB b 0 dc 1.62" in text and "X1 in out s b cell" in text
    text = bench.deck_text("cell", 1, 4.0, tmp_path / "n.spice", tmp_path / "h.spice", 1.8, 0.25)
    assert "IIN 0 inx dc 0.00075" in text and "VOUT out 0 dc 0.25" in text and "VS s 0 dc 0" in text


def test_roles_from_the_extraction_either_way_round():
    devs = [("X0", "S", "IN", "IN", "B", "m_pfet"), ("X1", "IN", "IN", "S", "B", "m_pfet"),
            ("X2", "OUT", "IN", "S", "B", "m_pfet"), ("X3", "S", "IN", "OUT", "B", "m_pfet"),
            ("X4", "S", "S", "S", "B", "m_pfet")]
    model, roles = bench.roles_of(devs)
    assert model == "m_pfet" and roles == {"diode": ["X0", "X1"], "output": ["X2", "X3"]}


def test_widths_from_w_and_m():
    text = (".subckt c IN OUT S B\nXA IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=3\n"
            "X1 OUT IN S B sky130_fd_pr__pfet_01v8 ad=1 pd=2\n+ w=24 l=1\n.ends\n")
    assert bench.widths_of(text, "c") == {"XA": 6.0, "X1": 24.0}


# ------------------------------------------------------------ the saved output

def test_saved_output_parses_to_the_same_figures(lib_run):
    _cell, f, log = lib_run
    r = bench_cli(["--parse", str(log)], {})
    assert r.returncode == 0, r.stderr
    printed = dict((k, float(v)) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    assert set(printed) == set(f)
    for k, v in f.items():
        assert printed[k] == pytest.approx(v, rel=1e-5), k


def _edited(log, tmp_path, name, edit):
    path = tmp_path / name
    path.write_text(edit(log.read_text()))
    return path


@pytest.mark.parametrize("name, edit, words", [
    ("missing_iout.log", lambda t: re.sub(r"^mirror_op iout .*\n", "", t, flags=re.M), "no value for iout"),
    ("missing_all.log", lambda t: "", "no value for polarity"),
    ("no_sweep.log", lambda t: re.sub(r"^mirror_dc .*\n", "", t, flags=re.M), "no VSD sweep"),
    ("garbled.log", lambda t: re.sub(r"^mirror_op vin (\S+)", r"mirror_op vin \1V", t, flags=re.M),
     "unparsed line"),
    ("nan.log", lambda t: re.sub(r"^mirror_op iout (\S+)", "mirror_op iout nan", t, flags=re.M), "unparsed line"),
    ("sweep_garbled.log", lambda t: re.sub(r"^mirror_dc (\S+) ", r"mirror_dc \1 x ", t, count=1, flags=re.M),
     "unparsed line"),
    ("twice.log", lambda t: t + "mirror_op iin 0.00075\n", "iin printed twice"),
    ("unknown_key.log", lambda t: t + "mirror_op gain 3\n", "unparsed line"),
    ("reference.log", lambda t: re.sub(r"^mirror_op iin \S+", "mirror_op iin 0.0007", t, flags=re.M),
     "the reference is"),
    ("dead.log", lambda t: re.sub(r"^mirror_op iout \S+", "mirror_op iout -1e-12", t, flags=re.M),
     "carries no current"),
    ("polarity.log", lambda t: re.sub(r"^mirror_op polarity \S+", "mirror_op polarity 0", t, flags=re.M),
     "polarity 0"),
])
def test_bad_output(lib_run, tmp_path, name, edit, words):
    """Each edit of a real saved output fails, in the module and from the command line."""
    _cell, _f, log = lib_run
    path = _edited(log, tmp_path, name, edit)
    with pytest.raises(BenchError, match=words):
        bench.figures(*bench.parse(path.read_text()))
    r = bench_cli(["--parse", str(path)], {})
    assert r.returncode != 0 and re.search(words, r.stderr), r.stderr


def test_missing_log(tmp_path):
    r = bench_cli(["--parse", str(tmp_path / "none.log")], {})
    assert r.returncode != 0 and "none.log" in r.stderr, r.stderr


# ------------------------------------------------------------ refusals

def env_of(netlist, header, tmp_path, vdd="1.8"):
    return {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_VDD": vdd}


def test_missing_netlist_variable(tmp_path, header):
    e = env_of("x", header, tmp_path)
    del e["SIGNOFF_NETLIST"]
    r = bench_cli(["m", "--vsd", "0.25"], e)
    assert r.returncode != 0 and "SIGNOFF_NETLIST is not set" in r.stderr, r.stderr


def test_missing_netlist_file(tmp_path, header):
    r = bench_cli(["m", "--vsd", "0.25"], env_of(tmp_path / "none.spice", header, tmp_path))
    assert r.returncode != 0 and "none.spice is missing" in r.stderr, r.stderr


def test_deck_that_ngspice_refuses(tmp_path, header):
    """A mirror whose fingers name a model the kit does not have: ngspice
    fails, and so does the bench."""
    net = tmp_path / "bad.spice"
    net.write_text("* a mirror of no such model\n.subckt badm IN OUT S B\n"
                   "XMIN IN IN S B nokit_pfet W=5 L=1\nXMOUT OUT IN S B nokit_pfet W=5 L=1 m=4\n.ends\n")
    r = bench_cli(["badm", "--vsd", "0.25"], env_of(net, header, tmp_path))
    assert r.returncode != 0 and "ngspice failed" in r.stderr, r.stderr
    assert (tmp_path / "run" / "mirror.log").is_file()


def test_ports_not_a_mirrors(tmp_path, header):
    net = tmp_path / "ports.spice"
    net.write_text(".subckt m2 OUT IN S B\nXMIN IN IN S B sky130_fd_pr__pfet_01v8 W=5 L=1\n.ends\n")
    r = bench_cli(["m2", "--vsd", "0.25"], env_of(net, header, tmp_path))
    assert r.returncode != 0 and "a mirror has IN OUT S B" in r.stderr, r.stderr


@pytest.mark.parametrize("lines, words", [
    ("XMOUT OUT IN S B sky130_fd_pr__pfet_01v8 W=5 L=1\nXMC OUT OUT S B sky130_fd_pr__pfet_01v8 W=5 L=1",
     "neither a finger"),
    ("XMOUT OUT IN S B sky130_fd_pr__pfet_01v8 W=5 L=1\nXMC OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=1",
     "more than one model"),
    ("XMD S S S B sky130_fd_pr__pfet_01v8 W=5 L=1", "no output finger"),
])
def test_devices_not_a_mirrors(tmp_path, header, lines, words):
    net = tmp_path / "devs.spice"
    net.write_text(f".subckt m3 IN OUT S B\nXMIN IN IN S B sky130_fd_pr__pfet_01v8 W=5 L=1\n{lines}\n.ends\n")
    r = bench_cli(["m3", "--vsd", "0.25"], env_of(net, header, tmp_path))
    assert r.returncode != 0 and words in r.stderr, r.stderr


def test_no_diode():
    with pytest.raises(BenchError, match="no diode finger"):
        bench.roles_of([("XMO", "OUT", "IN", "S", "B", "m_pfet")])


@pytest.mark.parametrize("vsd, words", [("x", "--vsd"), ("-0.1", "--vsd"), ("nan", "--vsd"),
                                        ("2.5", "outside 0 to VDD")])
def test_garbled_vsd(tmp_path, header, lib_run, vsd, words):
    cell, _f, _log = lib_run
    net = tmp_path / f"{cell.name}.spice"
    net.write_text(cell.schematic())
    r = bench_cli([cell.name, "--vsd", vsd], env_of(net, header, tmp_path))
    assert r.returncode != 0 and words in r.stderr, r.stderr


def test_garbled_vdd(tmp_path, header):
    r = bench_cli(["m", "--vsd", "0.25"], env_of(header, header, tmp_path, vdd="high"))
    assert r.returncode != 0 and "SIGNOFF_VDD = 'high' is not a number" in r.stderr, r.stderr


def test_usage():
    r = bench_cli(["m"], {})
    assert r.returncode == 2 and "--vsd VSD" in r.stderr
