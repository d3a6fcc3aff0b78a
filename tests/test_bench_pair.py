"""chitank.bench.pair, the cross-coupled pairs' bench: second computations on
the schematic netlists (the ac conductance against -gm / 2 from the
operating point, gm against an ngspice op of the kit's device written in the test, the
tail's split) and its refusals (no netlist, a deck that ngspice refuses, an
output with a value missing, garbled or unbalanced, ports or devices that are
not a pair's), each a non-zero exit with its message."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from chitank import tech
from chitank.bench import BenchError
from chitank.bench import pair as bench
from chitank.primitives.pair import Pair
from spicerun import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD_V = 1.8
CM = ("nfet_lvt", 5.0, 0.15, 32)       # the NMOS pair's side: the core's common mode
NPAIR = Pair("nfet_lvt", 5, 0.15, 32, 1)
PPAIR = Pair("pfet_lvt", 5, 0.35, 40, 1)


def kit_lib():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"the kit's library is missing: {path}"
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """The kit's tt models, as signoff's header gives them at its tt corner."""
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(f"* tt\n.lib {kit_lib()} tt\n.temp 27\n.param vdd={VDD_V:g}\n")
    return path


def on_schematic(cell, header, tmp_path):
    net = tmp_path / f"{cell.name}.spice"
    net.write_text(cell.schematic())
    return dict(bench.run(cell.name, net, header, tmp_path / "run", VDD_V, CM))


@pytest.fixture(scope="module")
def nfigs(header, tmp_path_factory):
    return on_schematic(NPAIR, header, tmp_path_factory.mktemp("n"))


@pytest.fixture(scope="module")
def pfigs(header, tmp_path_factory):
    return on_schematic(PPAIR, header, tmp_path_factory.mktemp("p"))


def bench_cli(args, env_over):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over)
    return subprocess.run([sys.executable, "-m", "chitank.bench.pair"] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


# ------------------------------------------------------------ second computations

def test_nmos_conductance_is_minus_gm_over_2(nfigs):
    """g_diff within 10% of -gm / 2 from the operating point's gm (gds is
    5.9% of gm here, the 32-finger nfet_01v8_lvt pair at tt)."""
    assert nfigs["g_diff_ms"] < 0
    assert nfigs["g_diff_ms"] == pytest.approx(-nfigs["gm_ms"] / 2, rel=0.10), nfigs


@pytest.mark.xfail(strict=True, reason=(
    "-gm / 2 leaves out the pair's output conductance: for the 40-finger pfet_01v8_lvt pair (L 0.35 um) "
    "at tt gds is 0.82 mS against gm 9.54 mS (8.6%), and g_diff (-4.29 mS) follows (gds - gm) / 2; "
    "-gm / 2 reads 11% more negative"))
def test_pmos_conductance_is_minus_gm_over_2(pfigs):
    assert pfigs["g_diff_ms"] == pytest.approx(-pfigs["gm_ms"] / 2, rel=0.10), pfigs


@pytest.mark.parametrize("which", ["n", "p"])
def test_conductance_is_gds_less_gm_over_2(which, nfigs, pfigs):
    """With the output conductance: g_diff within 3% of (gds - gm) / 2."""
    f = nfigs if which == "n" else pfigs
    assert f["g_diff_ms"] == pytest.approx((f["gds_ms"] - f["gm_ms"]) / 2, rel=0.03), f


def hand_op(tmp_path, model, fingers, vs_v, vb_v, vg_v, vd_v, w_um=5, l_um=0.15):
    """ngspice op of one side, a deck written in the test apart from the bench: the kit's device, m = fingers, with
    its source, body, gate and drain at the voltages given: gm and |Id|."""
    deck = tmp_path / "hand_op.sp"
    deck.write_text(f"* one side, written in the test\n.lib {kit_lib()} tt\n.temp 27\n"
                    f"VS s 0 {vs_v:.9g}\nVB b 0 {vb_v:.9g}\nVG g 0 {vg_v:.9g}\nVD d 0 {vd_v:.9g}\n"
                    f"XM1 d g s b {model} W={w_um:g} L={l_um:g} nf=1 m={fingers}\n"
                    ".control\nset num_threads=1\nop\n"
                    f"let gm_s = @m.xm1.m{model}[gm]\nlet id_a = abs(i(vd))\nprint gm_s id_a\n.endc\n.end\n")
    out = run_ngspice(deck)
    vals = {}
    for key in ("gm_s", "id_a"):
        m = re.search(r"^" + key + r"\s*=\s*([-+0-9.eE]+)", out, re.M)
        assert m, out
        vals[key] = float(m.group(1))
    return vals


def test_nmos_gm_and_current_by_hand(nfigs, tmp_path):
    """One side of the NMOS pair with gate and drain at the common mode,
    source and body at 0: the bench's gm and Id within 1%, and VCM sets the
    tail's half, 1.5 mA."""
    vcm = nfigs["vcm_v"]
    hand = hand_op(tmp_path, NPAIR.model, NPAIR.nf, 0, 0, vcm, vcm)
    assert nfigs["gm_ms"] == pytest.approx(hand["gm_s"] * 1e3, rel=0.01)
    assert nfigs["id_ma"] == pytest.approx(hand["id_a"] * 1e3, rel=0.01)
    assert nfigs["id_ma"] == pytest.approx(bench.TAIL_A / 2 * 1e3, rel=0.005)
    assert nfigs["vs_v"] == 0


def test_pmos_gm_and_current_by_hand(pfigs, tmp_path):
    """One side of the PMOS pair with source at the bench's V(S), body at VDD,
    gate and drain at the common mode: the bench's gm and Id within 1%, Id
    the tail's half, and the headroom VDD - V(S)."""
    vcm, vs = pfigs["vcm_v"], pfigs["vs_v"]
    hand = hand_op(tmp_path, PPAIR.model, PPAIR.nf, vs, VDD_V, vcm, vcm, l_um=0.35)
    assert pfigs["gm_ms"] == pytest.approx(hand["gm_s"] * 1e3, rel=0.01)
    assert pfigs["id_ma"] == pytest.approx(hand["id_a"] * 1e3, rel=0.01)
    assert pfigs["id_ma"] == pytest.approx(bench.TAIL_A / 2 * 1e3, rel=0.005)
    assert pfigs["headroom_v"] == pytest.approx(VDD_V - vs)


def test_capacitance_grows_with_the_fingers(header, tmp_path, nfigs):
    """Twice the fingers, about twice the devices' differential capacitance
    (the schematic has no wiring)."""
    f = on_schematic(Pair("nfet_lvt", 5, 0.15, 64, 1), header, tmp_path)
    assert f["c_diff_ff"] == pytest.approx(2 * nfigs["c_diff_ff"], rel=0.1)


def test_figures_by_hand():
    vals = {"polarity": -1.0, "vdd": 1.8, "vcm": 0.8, "vs": 1.7, "id_p": -1.5e-3, "gm_a": 0.01, "gm_b": 0.01,
            "gds_a": 0.001, "y": complex(-0.0045, 2 * math.pi * bench.F_HZ * 100e-15)}
    f = dict(bench.figures(vals))
    assert f["g_diff_ms"] == pytest.approx(-4.5) and f["gm_ms"] == pytest.approx(10)
    assert f["c_diff_ff"] == pytest.approx(100) and f["id_ma"] == pytest.approx(1.5)
    assert f["headroom_v"] == pytest.approx(0.1)
    assert "headroom_v" not in dict(bench.figures(dict(vals, polarity=1.0)))


def test_sides_from_the_extraction_either_way_round():
    devs = [("X0", "S", "OUTN", "OUTP", "B", "m_nfet"), ("X1", "OUTP", "OUTN", "S", "B", "m_nfet"),
            ("X2", "OUTN", "OUTP", "S", "B", "m_nfet"), ("X3", "S", "S", "S", "B", "m_nfet")]
    model, sides = bench.sides_of(devs)
    assert model == "m_nfet" and sides == {"A": ["X0", "X1"], "B": ["X2"]}


def test_deck(tmp_path):
    model, sides = bench.sides_of([("XMA", "OUTP", "OUTN", "S", "B", PPAIR.model),
                                   ("XMB", "OUTN", "OUTP", "S", "B", PPAIR.model)])
    text = bench.deck_text("cell", model, sides, tmp_path / "n.spice", tmp_path / "h.spice", 1.62, CM)
    assert "set num_threads=1" in text and "ITAIL vdd s dc 0.003" in text and "VB b vdd dc 0" in text
    assert "XCM cm cm 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 m=32" in text and "ICM 0 cm dc 0.0015" in text
    assert f"let gm_a = @m.x1.xma.m{PPAIR.model}[gm]" in text
    assert "VDD vdd 0 dc 1.62" in text and "ac lin 1 2.44e+09 2.44e+09" in text


# ------------------------------------------------------------ refusals

def env_of(netlist, header, tmp_path, vdd="1.8"):
    return {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_VDD": vdd}


def test_missing_netlist_variable(tmp_path, header):
    e = env_of("x", header, tmp_path)
    del e["SIGNOFF_NETLIST"]
    r = bench_cli([NPAIR.name, "--cm", "nfet_lvt,5,0.15,32"], e)
    assert r.returncode != 0 and "SIGNOFF_NETLIST is not set" in r.stderr, r.stderr


def test_missing_netlist_file(tmp_path, header):
    r = bench_cli([NPAIR.name, "--cm", "nfet_lvt,5,0.15,32"], env_of(tmp_path / "none.spice", header, tmp_path))
    assert r.returncode != 0 and "none.spice is missing" in r.stderr, r.stderr


def test_deck_that_ngspice_refuses(tmp_path, header):
    """A pair whose fingers name a model the kit does not have: ngspice
    fails, and so does the bench."""
    net = tmp_path / "bad.spice"
    net.write_text("* a pair of no such model\n.subckt badpair OUTP OUTN S B\n"
                   "XMA OUTP OUTN S B nokit_nfet W=5 L=0.15\nXMB OUTN OUTP S B nokit_nfet W=5 L=0.15\n.ends\n")
    r = bench_cli(["badpair", "--cm", "nfet_lvt,5,0.15,32"], env_of(net, header, tmp_path))
    assert r.returncode != 0 and "ngspice failed" in r.stderr, r.stderr
    assert (tmp_path / "run" / "pair.log").is_file()


@pytest.mark.parametrize("case, words", [
    ("pair_output_missing.txt", r"no value for y"),
    ("pair_output_garbled.txt", "unparsed line"),
    ("pair_output_nan.txt", "unparsed line"),
    ("pair_output_unbalanced.txt", "not balanced"),
])
def test_bad_output(case, words):
    path = CASES / case
    assert path.read_text().startswith("# bad pair bench output: ")
    with pytest.raises(BenchError, match=words):
        bench.figures(bench.parse(path.read_text()))
    r = bench_cli(["--parse", str(path)], {})
    assert r.returncode != 0 and re.search(words, r.stderr), r.stderr


def test_good_output_parses():
    r = bench_cli(["--parse", str(CASES / "pair_output_ok.txt")], {})
    assert r.returncode == 0, r.stderr
    assert "g_diff_ms = -7.31608\n" in r.stdout and "id_ma = 1.5\n" in r.stdout


def test_ports_not_a_pairs(tmp_path, header):
    net = tmp_path / "ports.spice"
    net.write_text(".subckt p2 OUTN OUTP S B\nXMA OUTP OUTN S B sky130_fd_pr__nfet_01v8 W=5 L=0.15\n.ends\n")
    r = bench_cli(["p2", "--cm", "nfet_lvt,5,0.15,32"], env_of(net, header, tmp_path))
    assert r.returncode != 0 and "a pair has OUTP OUTN S B" in r.stderr, r.stderr


@pytest.mark.parametrize("line, words", [
    ("XMC OUTP B S B sky130_fd_pr__nfet_01v8 W=5 L=0.15", "neither a finger"),
    ("XMC OUTP OUTN S B sky130_fd_pr__pfet_01v8 W=5 L=0.15", "more than one model"),
])
def test_devices_not_a_pairs(tmp_path, header, line, words):
    net = tmp_path / "devs.spice"
    net.write_text(".subckt p3 OUTP OUTN S B\nXMA OUTP OUTN S B sky130_fd_pr__nfet_01v8 W=5 L=0.15\n"
                   f"XMB OUTN OUTP S B sky130_fd_pr__nfet_01v8 W=5 L=0.15\n{line}\n.ends\n")
    r = bench_cli(["p3", "--cm", "nfet_lvt,5,0.15,32"], env_of(net, header, tmp_path))
    assert r.returncode != 0 and words in r.stderr, r.stderr


def test_a_side_with_no_finger():
    with pytest.raises(BenchError, match="no finger on side B"):
        bench.sides_of([("XMA", "OUTP", "OUTN", "S", "B", "m_nfet")])


@pytest.mark.parametrize("cm", ["5,0.15,12", "nfet_lvt,5,0.15", "nfet_lvt,5,0.15,0", "nfet_lvt,5,x,12",
                                "nfet_lvt,-5,0.15,12", "nfet_lvt,5,0.15,1.5", "pfet,5,0.15,12", "nokit,5,0.15,12"])
def test_garbled_common_mode_device(tmp_path, header, cm):
    r = bench_cli([NPAIR.name, "--cm", cm], env_of(tmp_path / "n.spice", header, tmp_path))
    assert r.returncode != 0 and "--cm" in r.stderr, r.stderr


def test_garbled_vdd(tmp_path, header):
    r = bench_cli([NPAIR.name, "--cm", "nfet_lvt,5,0.15,32"], env_of(header, header, tmp_path, vdd="high"))
    assert r.returncode != 0 and "SIGNOFF_VDD = 'high' is not a number" in r.stderr, r.stderr
