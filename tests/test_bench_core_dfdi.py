"""chitank.bench.core_dfdi: one run on vco_tail's xschem netlist at tt, its second computations and refusals."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from chitank import cells as cells_mod
from chitank import tech
from chitank.bench import BenchError, bank, pair, varactor
from chitank.bench import core_dfdi as bench
from xschem_run import xschem_netlist

ROOT = Path(__file__).resolve().parent.parent
VDD_V = 1.8
CM = ("nfet_lvt", 5, 0.15, 32)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
STEADY = "core_state lo 0 100\ncore_state hi 0 100\n"
FIGURES_TEXT = ("f_lo_ghz = 2.5\nf_hi_ghz = 2.48\nitail_lo_ma = 1.8\nitail_hi_ma = 2.0\nvpp_lo_v = 1.8\n"
                "vpp_hi_v = 1.9\ndfdi_mhz_per_ma = -100\n")


def kit_lib():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"the kit's library is missing: {path}"
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(f"* tt\n.lib {kit_lib()} tt\n.option seed=1\n.temp 27\n.param vdd={VDD_V:g}\n")
    return path


@pytest.fixture(scope="module")
def primitives(tmp_path_factory):
    """The four library cells' schematic netlists, as `make primitives` writes them."""
    folder = tmp_path_factory.mktemp("primitives")
    library = {c.name: c for c in cells_mod.load(ROOT / "designs" / "primitives" / "cells.toml")}
    for name in bench.CELLS:
        (folder / f"{name}.spice").write_text(library[name].schematic())
    return folder


@pytest.fixture(scope="module")
def tail(tmp_path_factory):
    return xschem_netlist(ROOT / "designs" / "vco" / "vco_tail.sch", tmp_path_factory.mktemp("tail"))


def signoff_env(netlist, header, run_dir):
    return {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(run_dir),
            "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "", "SIGNOFF_CAP": "", "SIGNOFF_VDD": f"{VDD_V:g}"}


def bench_cli(args, env_over):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over)
    return subprocess.run([sys.executable, "-m", "chitank.bench.core_dfdi", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def whole(tail, header, primitives, tmp_path_factory):
    """The bench as signoff runs it at tt: its figures and run folder."""
    run_dir = tmp_path_factory.mktemp("run")
    r = bench_cli([str(primitives)], signoff_env(tail, header, run_dir))
    assert r.returncode == 0, r.stdout + r.stderr
    return {k: float(v) for k, v in FIGURE.findall(r.stdout)}, run_dir


# ------------------------------------------------------------ the run at tt

def test_steady_oscillation_at_tt(whole):
    figs, _run_dir = whole
    assert list(figs) == list(bench.FIGURES)
    assert all(math.isfinite(v) for v in figs.values()), figs
    assert 2.0 < figs["f_lo_ghz"] < 3.0 and 2.0 < figs["f_hi_ghz"] < 3.0
    assert 0.6 < figs["vpp_lo_v"] < figs["vpp_hi_v"]
    assert figs["dfdi_mhz_per_ma"] != 0
    slope = (figs["f_hi_ghz"] - figs["f_lo_ghz"]) * 1e3 / (figs["itail_hi_ma"] - figs["itail_lo_ma"])
    assert figs["dfdi_mhz_per_ma"] == pytest.approx(slope, rel=1e-3)


def test_tail_follows_the_sink(whole):
    """The measured tails stand as the deck's two sink currents, 112.5 and 125 uA."""
    figs, _run_dir = whole
    assert figs["itail_lo_ma"] / figs["itail_hi_ma"] == pytest.approx(0.9, rel=0.01)
    assert 1.6 < figs["itail_hi_ma"] < 2.2


def load_capacitance_f():
    caps = re.findall(r"^cload[pn] out[pn] 0 (\d+)f$", bench.DECK.read_text(), re.M)
    assert len(caps) == 2, caps
    return 1 / sum(1 / (float(c) * 1e-15) for c in caps)


def test_f0_against_lc(whole, header, primitives, tmp_path):
    """f0 at the nominal tail against 1 / (2 pi sqrt(Ls C)): C from the library
    benches' ac runs of the pairs at the run's tail, the bank at code 4 and the
    varactor at VTUNE 0, with the model's own capacitance and the loads. The pairs'
    and the varactor's capacitance move over the swing, so within 2%."""
    figs, _run_dir = whole
    c_ff = {}
    for cell in bench.CELLS[:2]:
        net = primitives / f"{cell}.spice"
        model, sides = pair.sides_of(pair.devices_of(net.read_text(), cell))
        deck = tmp_path / f"{cell}.sp"
        deck.write_text(pair.deck_text(cell, model, sides, net, header, VDD_V, CM,
                                       tail_a=figs["itail_hi_ma"] * 1e-3))
        c_ff[cell] = dict(pair.figures(pair.parse(bank.run_ngspice(deck, tmp_path / f"{cell}.log"))))["c_diff_ff"]
    bank_cell, var_cell = bench.CELLS[2:]
    c_ff[bank_cell] = dict(bank.run(bank_cell, primitives / f"{bank_cell}.spice", header, tmp_path / "bank",
                                    VDD_V))["c_code4_ff"]
    c_ff[var_cell] = dict(varactor.run(var_cell, primitives / f"{var_cell}.spice", header, tmp_path / "var",
                                       VDD_V, points=2, cm=CM))["c_vt0_ff"]
    model = bench.tank_model("nom", "nom", 27.0)
    w = 2 * math.pi * bench.F_HZ
    c_f = sum(c_ff.values()) * 1e-15 + model.cs_f + model.shunt_y(bench.F_HZ).imag / w / 2 + load_capacitance_f()
    f_lc_ghz = 1 / (2 * math.pi * math.sqrt(model.ls_nh * 1e-9 * c_f)) / 1e9
    assert figs["f_hi_ghz"] == pytest.approx(f_lc_ghz, rel=0.02)


def test_saved_log_parses_again(whole):
    figs, run_dir = whole
    r = bench_cli(["--parse", str(run_dir / "core_dfdi.log")], {})
    assert r.returncode == 0, r.stderr
    assert {k: float(v) for k, v in FIGURE.findall(r.stdout)} == figs


# ------------------------------------------------------------ the tank

def test_tank_carries_the_crowding_on_rs():
    model = bench.tank_model("high", "high", 100.0)
    text = bench.tank_text(model)
    plain = super(bench.CrowdedModel, model).rs_ohm(bench.F_HZ)
    rs = float(re.search(r"^RS A m (\S+)$", text, re.M).group(1))
    ls_nh = float(re.search(r"^LS m B (\S+)n$", text, re.M).group(1))
    assert rs == pytest.approx(plain * (1 + bench.CROWDING), rel=1e-9)
    assert ls_nh == pytest.approx(model.ls_nh, rel=1e-9)
    assert f".subckt {bench.SPIRAL.name}_pi A B SUB" in text
    assert f"xspiral outp outn 0 {bench.SPIRAL.name}_pi" in bench.DECK.read_text()


# ------------------------------------------------------------ the deck

def test_fill_replaces_includes_and_parameters(tmp_path):
    text = bench.fill(bench.DECK.read_text(), [tmp_path / "a.spice", tmp_path / "b.spice"],
                      {"vdd": 1.62, "isink_lo": 0.0})
    assert not re.search(r"^\.lib", text, re.M | re.I)
    assert re.findall(r"^\.include (\S+)$", text, re.M) == [str(tmp_path / "a.spice"), str(tmp_path / "b.spice")]
    assert re.search(r"^\.param vdd=1\.62$", text, re.M)
    assert re.search(r"^\.param isink_lo=0 isink_hi=125u$", text, re.M)
    with pytest.raises(BenchError, match="does not set vtune_v exactly once"):
        bench.fill(bench.DECK.read_text(), [tmp_path / "a.spice"], {"vtune_v": 0.0})


# ------------------------------------------------------------ refusals

def test_dead_run_is_not_steady(tail, header, primitives, tmp_path):
    """No current into the mirror's input: the start's swing dies away."""
    with pytest.raises(BenchError, match="the lo tail run is not steady: dead after 100 cycles"):
        bench.run(tail, header, tmp_path / "run", VDD_V, ("nom", "nom", 27.0), primitives, isink_a=(0.0, 0.0))


def test_missing_primitive_netlist_fails(tail, header, primitives, tmp_path):
    folder = tmp_path / "primitives"
    folder.mkdir()
    for name in bench.CELLS[:-1]:
        (folder / f"{name}.spice").write_text((primitives / f"{name}.spice").read_text())
    r = bench_cli([str(folder)], signoff_env(tail, header, tmp_path / "run"))
    assert r.returncode == 1
    assert f"{bench.CELLS[-1]}.spice is missing" in r.stderr and "make primitives" in r.stderr, r.stderr


def test_tail_with_other_ports_fails(header, primitives, tmp_path):
    net = tmp_path / "tail.spice"
    net.write_text(".subckt vco_tail VDD TAIL IN\n.ends\n")
    r = bench_cli([str(primitives)], signoff_env(net, header, tmp_path / "run"))
    assert r.returncode == 1 and "has ports VDD TAIL IN, not VDD IN TAIL" in r.stderr, r.stderr


def test_deck_that_ngspice_refuses(header, primitives, tmp_path):
    net = tmp_path / "tail.spice"
    net.write_text(".subckt vco_tail VDD IN TAIL\nXMT TAIL IN VDD VDD nokit_pfet W=20 L=1.2\n.ends\n")
    r = bench_cli([str(primitives)], signoff_env(net, header, tmp_path / "run"))
    assert r.returncode == 1 and "ngspice failed" in r.stderr, r.stderr
    assert (tmp_path / "run" / "core_dfdi.log").is_file()


@pytest.mark.parametrize("text, words", [
    ("", "no state_lo, state_hi"),
    ("core_state lo 0 100\n", "no state_hi"),
    (STEADY, "no f_lo_ghz"),
    (STEADY + FIGURES_TEXT.replace("vpp_hi_v = 1.9\n", ""), "no vpp_hi_v"),
    (STEADY + FIGURES_TEXT.replace("= 2.48", "= abc"), "unparsed line"),
    (STEADY + FIGURES_TEXT.replace("= -100", "= nan"), "unparsed line"),
    (STEADY + FIGURES_TEXT + "f_lo_ghz = 2.5\n", "f_lo_ghz printed twice"),
    ("core_state lo 7 100\ncore_state hi 0 100\n" + FIGURES_TEXT, "unparsed line"),
    ("core_state lo steady\ncore_state hi 0 100\n", "unparsed line"),
    ("core_state lo 1 250\ncore_state hi 0 100\n", "the lo tail run is not steady: growing after 250 cycles"),
    ("core_state lo 0 100\ncore_state hi -1 250\n", "the hi tail run is not steady: dying after 250 cycles"),
])
def test_garbled_or_missing_output_fails(tmp_path, text, words):
    with pytest.raises(BenchError, match=words):
        bench.figures(bench.parse(text))
    log = tmp_path / "core_dfdi.log"
    log.write_text(text)
    r = bench_cli(["--parse", str(log)], {})
    assert r.returncode == 1 and words in r.stderr, r.stderr


def test_steady_output_parses():
    figs = dict(bench.figures(bench.parse("Circuit: * core_dfdi\n" + STEADY + FIGURES_TEXT)))
    assert figs["dfdi_mhz_per_ma"] == -100.0 and list(figs) == list(bench.FIGURES)
