"""chitank.bench.bank, the MIM bank's bench: second computations on the
schematic netlist (one unit's on-state Q against 1 / (omega Ron C_on), the
code order and the bits' weights) and its refusals (no netlist, a deck that
ngspice refuses, an output with a value missing, garbled or of the wrong
sign), each a non-zero exit with its message."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from chitank import tech
from chitank.bench import BenchError
from chitank.bench import bank
from chitank.primitives.mim_bank import MimBank
from spicerun import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD_V = 1.8
W_RAD_S = 2 * math.pi * bank.F_HZ
UNIT = dict(w=10.8, l=10.8, switch_w=5, switch_nf=20, res_l=6.8)


def kit_lib():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"the kit's library is missing: {path}"
    return path


@pytest.fixture
def header(tmp_path):
    """The kit's tt models, as signoff's header gives them at its tt corner."""
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib {kit_lib()} tt\n.temp 27\n.param vdd={VDD_V:g}\n")
    return path


def schematic_figures(cell, header, tmp_path):
    net = tmp_path / f"{cell.name}.spice"
    net.write_text(cell.schematic())
    return dict(bank.run(cell.name, net, header, tmp_path / "run", VDD_V))


def bench_cli(args, env_over, tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over)
    return subprocess.run([sys.executable, "-m", "chitank.bench.bank"] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


# ------------------------------------------------------------ second computations

def switch_op(tmp_path, vds_v):
    """ngspice op of one unit's switch (all its fingers), VGS = VDD: gds and
    the drain current at vds_v."""
    cell = MimBank(1, **UNIT)
    s = cell.switch
    deck = tmp_path / "switch_op.sp"
    deck.write_text(
        f"* the unit's switch at VGS = VDD\n.lib {kit_lib()} tt\n.temp 27\n"
        f"XM1 d g 0 0 {s.model} W={s.w_um:g} L={s.l_um:g} nf=1 m={s.fingers}\n"
        f"VG g 0 {VDD_V:g}\nVD d 0 {vds_v:g}\n"
        ".control\nset num_threads=1\nop\n"
        f"let gds_s = @m.xm1.m{s.model}[gds]\nlet id_a = -i(vd)\nprint gds_s id_a\n.endc\n.end\n")
    out = run_ngspice(deck)
    vals = {}
    for key in ("gds_s", "id_a"):
        m = re.search(r"^" + key + r"\s*=\s*([-+0-9.eE]+)", out, re.M)
        assert m, out
        vals[key] = float(m.group(1))
    return vals


@pytest.fixture
def unit_on(header, tmp_path):
    """C_on (F) and Q_on of one unit from the bench on its schematic netlist."""
    f = schematic_figures(MimBank(1, **UNIT), header, tmp_path)
    return f["c_code1_ff"] * 1e-15, f["q_code1"]


@pytest.mark.xfail(strict=True, reason=(
    "1/gds leaves out the switch's source and drain series resistance: ngspice's op of the 20 "
    "fingers at VGS = 1.8 V gives 1/gds = 6.29 ohm but VDS/ID = 7.59 ohm at VDS = 1 mV, and the "
    "unit's Q (71.8) follows the latter; 1/(omega Ron C_on) with 1/gds reads 20.5% above it"))
def test_on_q_against_ron_from_gds(unit_on, tmp_path):
    c_on_f, q_on = unit_on
    ron_ohm = 1.0 / switch_op(tmp_path, 0.0)["gds_s"]
    q_hand = 1.0 / (W_RAD_S * ron_ohm * c_on_f)
    assert q_on == pytest.approx(q_hand, rel=0.15), (q_on, q_hand, ron_ohm)


def test_on_q_against_ron_from_the_drain_current(unit_on, tmp_path):
    """Ron as VDS / ID at VDS = 1 mV (the channel with the model's series
    resistance): the unit's on Q within 15% of 1 / (omega Ron C_on)."""
    c_on_f, q_on = unit_on
    vds = 1e-3
    ron_ohm = vds / switch_op(tmp_path, vds)["id_a"]
    q_hand = 1.0 / (W_RAD_S * ron_ohm * c_on_f)
    assert q_on == pytest.approx(q_hand, rel=0.15), (q_on, q_hand, ron_ohm)
    # half the fingers, twice Ron: the hand figure would be off by a factor of 2
    assert not q_on == pytest.approx(q_hand / 2, rel=0.15)


def test_code_order_and_weights_on_the_schematic(header, tmp_path):
    """3 bits on the schematic netlist: code 0 the least C, C rising with the
    code, and each bit k adding 2^k times bit 0's step (a swapped pair of bit
    lines fails this)."""
    f = schematic_figures(MimBank(3, **UNIT), header, tmp_path)
    c = [f[f"c_code{k}_ff"] for k in range(8)]
    assert f["code_order"] == 1
    assert c[0] == f["c_min_ff"] == min(c) and c[7] == f["c_max_ff"]
    assert all(a < b for a, b in zip(c, c[1:]))
    step = c[1] - c[0]
    for k in (1, 2):
        assert c[2 ** k] - c[0] == pytest.approx(2 ** k * step, rel=0.05), (k, c)
    assert f["c_ratio"] == pytest.approx(c[7] / c[0])
    assert f["q_min"] == min(f[f"q_code{k}"] for k in range(8))


def test_figures_by_hand():
    z = {0: complex(10, -1000), 1: complex(5, -250)}
    f = dict(bank.figures(z))
    assert f["c_code0_ff"] == pytest.approx(1e15 / (W_RAD_S * 1000))
    assert f["c_code1_ff"] == pytest.approx(1e15 / (W_RAD_S * 250))
    assert f["q_code0"] == pytest.approx(100) and f["q_code1"] == pytest.approx(50)
    assert f["c_ratio"] == pytest.approx(4.0) and f["q_min"] == pytest.approx(50)
    assert f["code_order"] == 1
    assert dict(bank.figures({0: z[1], 1: z[0]}))["code_order"] == 0


def test_ports():
    assert bank.bits_of_ports(["P", "N", "VSS", "B0", "B1"]) == 2
    for bad in (["P", "N", "VSS"], ["N", "P", "VSS", "B0"], ["P", "N", "VSS", "B1"]):
        with pytest.raises(BenchError, match="a bank has"):
            bank.bits_of_ports(bad)


def test_deck_sets_every_code(tmp_path):
    text = bank.deck_text("cell", 3, tmp_path / "n.spice", tmp_path / "h.spice", 1.62)
    assert "set num_threads=1" in text and "while code < 8" in text
    assert "let vb = floor(code / 4) % 2 * 1.62" in text
    assert "I1 n p dc 0 ac 1" in text and "X1 p n 0 b0 b1 b2 cell" in text


# ------------------------------------------------------------ refusals

def test_missing_netlist_variable(tmp_path, header):
    r = bench_cli(["cellname"], {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path),
                                 "SIGNOFF_VDD": "1.8"}, tmp_path)
    assert r.returncode != 0 and "SIGNOFF_NETLIST is not set" in r.stderr, r.stderr


def test_missing_netlist_file(tmp_path, header):
    r = bench_cli(["cellname"], {"SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_HEADER": str(header),
                                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, tmp_path)
    assert r.returncode != 0 and "none.spice is missing" in r.stderr, r.stderr


def test_deck_that_ngspice_refuses(tmp_path, header):
    """A bank whose device names a model the kit does not have: ngspice
    fails, and so does the bench."""
    net = tmp_path / "bad.spice"
    net.write_text("* a bank with no such model\n.subckt badbank P N VSS B0\n"
                   "XC1 P N nokit_cap w=10 l=10\n.ends\n")
    r = bench_cli(["badbank"], {"SIGNOFF_NETLIST": str(net), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"}, tmp_path)
    assert r.returncode != 0 and "ngspice failed" in r.stderr, r.stderr
    assert (tmp_path / "run" / "bank_ac.log").is_file()


@pytest.mark.parametrize("case, bits, words", [
    ("bank_output_missing.txt", 2, r"no value for code\(s\) 2"),
    ("bank_output_garbled.txt", 2, "unparsed line"),
    ("bank_output_positive_im.txt", 1, "non-positive C"),
])
def test_bad_output(tmp_path, case, bits, words):
    path = CASES / case
    assert path.read_text().startswith("# bad bank bench output: ")
    with pytest.raises(BenchError, match=words):
        bank.figures(bank.parse(path.read_text(), bits))
    r = bench_cli(["--parse", str(path), str(bits)], {}, tmp_path)
    assert r.returncode != 0 and re.search(words, r.stderr), r.stderr


def test_good_output_parses(tmp_path):
    r = bench_cli(["--parse", str(CASES / "bank_output_ok.txt"), "1"], {}, tmp_path)
    assert r.returncode == 0, r.stderr
    assert "c_ratio = 4\n" in r.stdout and "q_min = 50\n" in r.stdout


def test_garbled_vdd(tmp_path, header):
    r = bench_cli(["cellname"], {"SIGNOFF_NETLIST": str(header), "SIGNOFF_HEADER": str(header),
                                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "high"}, tmp_path)
    assert r.returncode != 0 and "SIGNOFF_VDD = 'high' is not a number" in r.stderr, r.stderr
