"""chitank.bench.gmid, the gm/Id bench: second computations (Id/W and gm/Id
of one nfet and one pfet at one bias against an ngspice op of a single kit
device, the deck written here) and its refusals (no header or
netlist, a deck that ngspice refuses, a table garbled, short or with the
wrong header, a point outside the sweep, fingers of two sizes), each a
non-zero exit with its message."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from chitank import tech
from chitank.bench import BenchError
from chitank.bench import gmid
from chitank.primitives.pair import Pair
from spicerun import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD_V = 1.8
CELL = Pair("nfet_lvt", 5, 0.15, 32, 1)
SWEEPS = {"n": ("nfet", [0.15]), "p": ("pfet", [0.15])}
POINTS = [1, 3, 10, 30, 100]


def kit_lib():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"the kit's library is missing: {path}"
    return path


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("gmid")
    header = tmp / "header.spice"
    header.write_text(f"* tt\n.lib {kit_lib()} tt\n.temp 27\n.param vdd={VDD_V:g}\n")
    net = tmp / f"{CELL.name}.spice"
    net.write_text(CELL.schematic())
    return header, net, tmp


@pytest.fixture(scope="module")
def ran(files):
    header, net, tmp = files
    figs = dict(gmid.run_on_cell(CELL.name, net, header, tmp / "run", VDD_V, SWEEPS, POINTS, "tt"))
    return figs, tmp / "run"


def read_table(path):
    """The written table: [(vgs_v, id_ua, id_w_ua_um, gm_ms, gmid_per_v)]."""
    rows = [tuple(float(w) for w in ln.split()) for ln in Path(path).read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    assert rows and all(len(r) == 5 for r in rows)
    return rows


def bench_cli(args, env_over):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over)
    return subprocess.run([sys.executable, "-m", "chitank.bench.gmid"] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


# ------------------------------------------------------------ second computations

def hand_op(tmp_path, kind, vgs_v, vds_v, w_um=5.0, l_um=0.15):
    """ngspice op of one kit device, a deck written in the test (source and body at 0, or at VDD
    for the pfet): Id (A) and gm (S)."""
    model = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}[kind]
    if kind == "nfet":
        bias = f"VG g 0 {vgs_v:g}\nVD d 0 {vds_v:g}\nXM1 d g 0 0 {model} W={w_um:g} L={l_um:g} nf=1 m=1\n"
    else:
        bias = (f"VS s 0 {VDD_V:g}\nVG g 0 {VDD_V - vgs_v:g}\nVD d 0 {VDD_V - vds_v:g}\n"
                f"XM1 d g s s {model} W={w_um:g} L={l_um:g} nf=1 m=1\n")
    deck = tmp_path / f"hand_{kind}.sp"
    deck.write_text(f"* one {kind}, written in the test\n.lib {kit_lib()} tt\n.temp 27\n{bias}"
                    ".control\nset num_threads=1\nop\n"
                    f"let gm_s = @m.xm1.m{model}[gm]\nlet id_a = abs(i(vd))\nprint gm_s id_a\n.endc\n.end\n")
    out = run_ngspice(deck)
    vals = {}
    for key in ("gm_s", "id_a"):
        m = re.search(r"^" + key + r"\s*=\s*([-+0-9.eE]+)", out, re.M)
        assert m, out
        vals[key] = float(m.group(1))
    return vals


@pytest.mark.parametrize("kind, vgs_v", [("nfet", 0.8), ("pfet", 0.9)])
def test_one_point_by_hand(ran, tmp_path, kind, vgs_v):
    """At |VGS| = vgs_v, |VDS| = VDD / 2: Id/W and gm/Id of one 5 um device by
    hand; the bench's table at that Id/W gives the same gm/Id within 1% and
    the same VGS within 2 mV."""
    _figs, run_dir = ran
    hand = hand_op(tmp_path, kind, vgs_v, VDD_V / 2)
    id_w = hand["id_a"] * 1e6 / 5.0
    gmid_hand = hand["gm_s"] / hand["id_a"]
    tab = read_table(run_dir / f"gmid_{kind}.txt")
    gmid_bench, vgs_bench = gmid.at_point(tab, id_w, kind)
    assert gmid_bench == pytest.approx(gmid_hand, rel=0.01), (id_w, gmid_bench, gmid_hand)
    assert vgs_bench == pytest.approx(vgs_v, abs=0.002)
    # and the row of the table at that VGS holds the hand's Id/W
    row = min(tab, key=lambda r: abs(r[0] - vgs_v))
    assert row[0] == pytest.approx(vgs_v, abs=1e-6)
    assert row[2] == pytest.approx(id_w, rel=0.001) and row[4] == pytest.approx(gmid_hand, rel=0.001)


def test_figures_printed_at_each_point(ran):
    figs, run_dir = ran
    for letter in ("n", "p"):
        for x in POINTS:
            assert f"{letter}_gmid_at_{x}ua_um" in figs and f"{letter}_vgs_at_{x}ua_um" in figs
        gm = [figs[f"{letter}_gmid_at_{x}ua_um"] for x in POINTS]
        assert all(a > b for a, b in zip(gm, gm[1:]))  # gm/Id falls as Id/W rises
    head = (run_dir / "gmid_pfet.txt").read_text().splitlines()[0]
    assert "sky130_fd_pr__pfet_01v8" in head and "L 0.15 um" in head and "corner tt" in head


def test_the_cells_length_is_added(files, tmp_path):
    """--n nfet:0.5 on a cell of L 0.15 um: both lengths swept for the
    n-channel, the cell's with _l0p15; the p-channel's list as given."""
    header, net, _tmp = files
    figs = dict(gmid.run_on_cell(CELL.name, net, header, tmp_path, VDD_V,
                                 {"n": ("nfet", [0.5]), "p": ("pfet", [0.5])}, [10], "tt"))
    assert set(figs) == {"n_gmid_at_10ua_um", "n_vgs_at_10ua_um", "p_gmid_at_10ua_um", "p_vgs_at_10ua_um",
                         "n_l0p15_gmid_at_10ua_um", "n_l0p15_vgs_at_10ua_um"}
    assert (tmp_path / "gmid_nfet.txt").is_file() and (tmp_path / "gmid_nfet_l0p15.txt").is_file()
    # a longer channel, at one Id/W: a higher VGS
    assert figs["n_vgs_at_10ua_um"] > figs["n_l0p15_vgs_at_10ua_um"]


def test_lvt_types_and_their_lengths(files, tmp_path):
    """The pairs' types: nfet_01v8_lvt at 0.15 um and pfet_01v8_lvt at 0.35 um
    (its least length); at one Id/W the lvt nfet needs less VGS than the
    standard one."""
    header, net, _tmp = files
    figs = dict(gmid.run_on_cell(CELL.name, net, header, tmp_path, VDD_V,
                                 {"n": ("nfet_lvt", [0.15]), "p": ("pfet_lvt", [0.35])}, [10], "tt"))
    head = (tmp_path / "gmid_pfet_lvt.txt").read_text().splitlines()[0]
    assert "sky130_fd_pr__pfet_01v8_lvt" in head and "L 0.35 um" in head
    std = dict(gmid.run_on_cell(CELL.name, net, header, tmp_path / "std", VDD_V, SWEEPS, [10], "tt"))
    assert figs["n_vgs_at_10ua_um"] < std["n_vgs_at_10ua_um"] - 0.05


def test_deck(tmp_path):
    text = gmid.deck_text(tmp_path / "h.spice", tmp_path, 1.62, 5, SWEEPS)
    assert "set num_threads=1" in text and "VDN dn 0 dc 0.81" in text and "VDP dp 0 dc 0.81" in text
    assert "dc vgn 0 1.62 0.005" in text and "dc vsgp 0 1.62 0.005" in text
    assert "XP0 dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=1" in text


# ------------------------------------------------------------ refusals

def env_of(files, tmp_path, **over):
    header, net, _tmp = files
    e = {"SIGNOFF_NETLIST": str(net), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
         "SIGNOFF_VDD": "1.8"}
    e.update(over)
    return {k: v for k, v in e.items() if v is not None}


ARGS = [CELL.name, "--n", "nfet:0.15", "--p", "pfet:0.15", "--at", "10"]


def test_missing_header_variable(files, tmp_path):
    r = bench_cli(ARGS, env_of(files, tmp_path, SIGNOFF_HEADER=None))
    assert r.returncode != 0 and "SIGNOFF_HEADER is not set" in r.stderr, r.stderr


def test_missing_netlist_variable(files, tmp_path):
    r = bench_cli(ARGS, env_of(files, tmp_path, SIGNOFF_NETLIST=None))
    assert r.returncode != 0 and "SIGNOFF_NETLIST is not set" in r.stderr, r.stderr


def test_missing_header_file(files, tmp_path):
    r = bench_cli(ARGS, env_of(files, tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice")))
    assert r.returncode != 0 and "none.spice is missing" in r.stderr, r.stderr


def test_deck_that_ngspice_refuses(files, tmp_path):
    """A header whose library is not there (the made-up kit nokit): ngspice
    fails, and so does the bench."""
    bad = tmp_path / "bad_header.spice"
    bad.write_text(f"* nokit\n.lib {tmp_path / 'nokit.lib.spice'} tt\n")
    r = bench_cli(ARGS, env_of(files, tmp_path, SIGNOFF_HEADER=str(bad)))
    assert r.returncode != 0 and "ngspice failed" in r.stderr, r.stderr
    assert (tmp_path / "run" / "gmid.log").is_file()


@pytest.mark.parametrize("case, words", [
    ("gmid_raw_garbled.txt", "unparsed line"),
    ("gmid_raw_short.txt", "fewer than"),
    ("gmid_raw_header.txt", "is not 'scale gm id'"),
])
def test_bad_table(case, words):
    text = (CASES / case).read_text()
    first, rest = text.split("\n", 1)
    assert first.startswith("# bad gm/Id table: ")
    with pytest.raises(BenchError, match=words):
        gmid.parse_raw(rest, case)


def test_point_outside_the_sweep(files, tmp_path):
    r = bench_cli([CELL.name, "--n", "nfet:0.15", "--p", "pfet:0.15", "--at", "1e6"], env_of(files, tmp_path))
    assert r.returncode != 0 and "outside the sweep" in r.stderr, r.stderr


def test_fingers_of_two_sizes(files, tmp_path):
    net = tmp_path / "two.spice"
    net.write_text(f".subckt {CELL.name} OUTP OUTN S B\nX0 OUTP OUTN S B sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                   f"X1 OUTN OUTP S B sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends\n")
    r = bench_cli(ARGS, env_of(files, tmp_path, SIGNOFF_NETLIST=str(net)))
    assert r.returncode != 0 and "2 sizes" in r.stderr, r.stderr


@pytest.mark.parametrize("args", [
    [], [CELL.name, "--n", "nfet:0.15", "--p", "pfet:0.15"],
    [CELL.name, "--n", "nfet:x", "--p", "pfet:0.15", "--at", "10"],
    [CELL.name, "--n", "nfet:0.15", "--p", "pfet:0.15", "--at", "-1"],
    [CELL.name, "--p", "pfet:0.15", "--n", "nfet:0.15", "--at", "10"],
    [CELL.name, "--n", "pfet:0.15", "--p", "pfet:0.15", "--at", "10"],
    [CELL.name, "--n", "nokit:0.15", "--p", "pfet:0.15", "--at", "10"],
    [CELL.name, "--n", "nfet", "--p", "pfet:0.15", "--at", "10"]])
def test_garbled_arguments(files, tmp_path, args):
    r = bench_cli(args, env_of(files, tmp_path))
    assert r.returncode != 0 and ("usage" in r.stderr or "positive numbers" in r.stderr
                                  or "TYPE:L" in r.stderr), r.stderr
