"""chitank.bench.pnp, the dVBE bench of the 1:8 pnp group: second
computations (dVBE against (k T / q) ln 8 at the corner's temperature within
3%, at 27 C and, with headers written here, at -40 and 125 C; the bench's
VBEs against a deck of the kit's devices written in the test), the group picked
out of the bias's devices and out of Magic's extraction of them, the parse
of saved outputs, and the refusals (no netlist, ports that hold no group, a
header at another temperature or of another kit, outputs with a value
missing or garbled, a VBE or dVBE past its limit), each a non-zero exit with
its message."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from chitank import tech
from chitank.bench import BenchError
from chitank.bench import pnp as bench
from chitank.build import build_cell, run_magic
from chitank.primitives.bias_devices import BiasDevices
from chitank.primitives.pnp import PnpGroup
from spicerun import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIB = dict(ra_w=0.69, ra_l=7.925, rb_w=2.85, rb_l=3.775, pnp_w=3.4, pnp_l=3.4, segments=2, count=8)
LIMIT_PCT = 3
# k and q: the SI's exact values (The International System of Units, 9th edition, section 2.2)
K_J_PER_K = 1.380649e-23
Q_C = 1.602176634e-19


def kit_lib():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"the kit's library is missing: {path}"
    return path


def header_text(temp_c, lib=None):
    return f"* tt\n.lib {lib or kit_lib()} tt\n.temp {temp_c:g}\n.param vdd=1.8\n"


def ideal_mv(temp_c, count=8):
    return K_J_PER_K * (temp_c + 273.15) / Q_C * math.log(count) * 1e3


@pytest.fixture(scope="module")
def headers(tmp_path_factory):
    """The kit's tt models at 27 C (as signoff's header at its tt corner), and
    at -40 and 125 C."""
    tmp = tmp_path_factory.mktemp("headers")
    out = {}
    for t in (27, -40, 125):
        out[t] = tmp / f"tt_{t}.spice"
        out[t].write_text(header_text(t))
    return out


def on_schematic(cell, header, tmp_path, temp_c=27, text=None):
    net = tmp_path / f"{cell.name}.spice"
    net.write_text(text or cell.schematic())
    return dict(bench.run(cell.name, net, header, tmp_path / "run", temp_c))


@pytest.fixture(scope="module")
def lib_run(headers, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("lib")
    cell = BiasDevices(**LIB)
    return cell, on_schematic(cell, headers[27], tmp), tmp / "run" / "pnp_op.log"


def bench_cli(args, env_over):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over)
    return subprocess.run([sys.executable, "-m", "chitank.bench.pnp"] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def printed(stdout):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


# ------------------------------------------------------------ second computations

def test_dvbe_against_kt_over_q_ln8_at_27c(lib_run):
    cell, f, _log = lib_run
    assert set(f) == {"vbe1_v", "vbe8_v", "dvbe_mv", "dvbe_ideal_mv", "dvbe_err_pct", "temp_c"}
    assert f["temp_c"] == 27
    assert f["dvbe_ideal_mv"] == pytest.approx(ideal_mv(27), rel=1e-9)
    assert f["dvbe_mv"] == pytest.approx(ideal_mv(27), rel=LIMIT_PCT / 100), f
    assert abs(f["dvbe_err_pct"]) <= LIMIT_PCT
    assert f["dvbe_mv"] == pytest.approx((f["vbe1_v"] - f["vbe8_v"]) * 1e3, rel=1e-9)


@pytest.mark.parametrize("temp_c", [-40, 125])
def test_dvbe_against_kt_over_q_ln8_hot_and_cold(headers, tmp_path, temp_c):
    cell = BiasDevices(**LIB)
    f = on_schematic(cell, headers[temp_c], tmp_path, temp_c)
    assert f["dvbe_mv"] == pytest.approx(ideal_mv(temp_c), rel=LIMIT_PCT / 100), f
    assert f["dvbe_ideal_mv"] == pytest.approx(ideal_mv(temp_c), rel=1e-9)


def test_small_emitter_misses_the_limit(headers, tmp_path):
    """Why the library's group is of the 3.4 um emitter: at 0.68 um, 10 uA
    into E1 and 1.25 uA into each of the 8, dVBE is more than 3% above
    (k T / q) ln 8 (some 19% at 27 C)."""
    cell = BiasDevices(**dict(LIB, pnp_w=0.68, pnp_l=0.68))
    f = on_schematic(cell, headers[27], tmp_path)
    assert f["dvbe_err_pct"] > LIMIT_PCT, f


def test_vbes_against_a_deck_by_hand(lib_run, tmp_path):
    """The kit's model, one device on e1 and m=8 on e8, bases and collectors
    at 0 V, 10 uA into each emitter net: the same VBEs within 0.1 mV."""
    cell, f, _log = lib_run
    model = cell.group.model
    deck = tmp_path / "hand.sp"
    deck.write_text(f"* pnp, written in the test\n.lib {kit_lib()} tt\n.temp 27\n"
                    f"XQ1 0 0 e1 {model}\nXQ8 0 0 e8 {model} m=8\nI1 0 e1 dc 10u\nI8 0 e8 dc 10u\n"
                    ".control\nset num_threads=1\nop\nlet vbe1 = v(e1)\nlet vbe8 = v(e8)\nprint vbe1 vbe8\n"
                    ".endc\n.end\n")
    out = run_ngspice(deck)
    hand = {k: float(re.search(r"^" + k + r"\s*=\s*([-+0-9.eE]+)", out, re.M).group(1)) for k in ("vbe1", "vbe8")}
    assert f["vbe1_v"] == pytest.approx(hand["vbe1"], abs=1e-4)
    assert f["vbe8_v"] == pytest.approx(hand["vbe8"], abs=1e-4)


def test_the_groups_own_cell_gives_the_same_figures(headers, tmp_path, lib_run):
    cell, f, _log = lib_run
    grp = PnpGroup(3.4, 3.4)
    assert on_schematic(grp, headers[27], tmp_path) == pytest.approx(f, rel=1e-6)


def test_on_magics_extraction(headers, tmp_path, lib_run):
    """The bias's devices built and extracted by Magic (ext2spice lvs): the
    same figures as on the schematic within 0.1 mV."""
    cell, f, _log = lib_run
    build_cell(cell, tmp_path)
    tcl = tmp_path / "mag" / "ext.tcl"
    tcl.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\nextract all\next2spice lvs\n"
                   "ext2spice\nquit -noprompt\n")
    run_magic(tcl, tmp_path / "mag")
    got = dict(bench.run(cell.name, tmp_path / "mag" / f"{cell.name}.spice", headers[27], tmp_path / "run", 27))
    for k in ("vbe1_v", "vbe8_v"):
        assert got[k] == pytest.approx(f[k], abs=1e-4)
    assert abs(got["dvbe_err_pct"]) <= LIMIT_PCT


# ------------------------------------------------------------ the group's ports

@pytest.mark.parametrize("ports, count", [
    (["E1", "E8", "B", "C"], 8),
    (["RA1", "RA2", "RB1", "RB2", "E1", "E8", "B", "C"], 8),
    (["C", "B", "E24", "E1", "R1", "R2"], 24),
])
def test_group_picked_out_of_the_ports(ports, count):
    assert bench.count_of_ports(ports) == count


def test_nodes_of_ports():
    assert bench.nodes_of_ports(["RA1", "RA2", "RB1", "RB2", "E1", "E8", "B", "C"], 8) == \
        ["0", "0", "0", "0", "e1", "en", "0", "0"]
    assert bench.nodes_of_ports(["C", "E8", "B", "E1"], 8) == ["0", "en", "0", "e1"]


@pytest.mark.parametrize("ports, words", [
    (["IN", "OUT", "S", "B"], "no E1 C"),
    (["E1", "E8", "C"], "no B"),
    (["E1", "E8", "B"], "no C"),
    (["E8", "B", "C"], "no E1"),
    (["E1", "B", "C"], "0 ports E<count>"),
    (["E1", "E8", "E24", "B", "C"], "2 ports E<count>"),
    (["E1", "E8", "B", "C", "B"], "B twice"),
    (["E1", "E0", "B", "C"], "0 ports E<count>"),
])
def test_ports_that_hold_no_group(ports, words):
    with pytest.raises(BenchError, match=words):
        bench.count_of_ports(ports)


def test_deck_ties_the_other_ports(tmp_path):
    text = bench.deck_text("c", ["RA1", "RA2", "E1", "E8", "B", "C"], tmp_path / "n", tmp_path / "h")
    assert "X1 0 0 e1 en 0 0 c\n" in text and "set num_threads=1" in text
    assert "I1 0 e1 dc 1e-05\nIN 0 en dc 1e-05\n" in text and "RA1 RA2 B C at 0 V" in text


# ------------------------------------------------------------ figures, just past each limit

def test_vbe_range_limits():
    lo, hi = bench.VBE_RANGE_V
    bench.figures(hi, hi - 0.05, 8, 27)
    bench.figures(lo + 0.05, lo, 8, 27)
    with pytest.raises(BenchError, match="VBE of E1"):
        bench.figures(hi + 1e-6, hi - 0.05, 8, 27)
    with pytest.raises(BenchError, match="VBE of E8"):
        bench.figures(lo + 0.05, lo - 1e-6, 8, 27)


def test_dvbe_in_both_orders():
    """VBE1 above VBE8 gives dVBE; the same two values the other way round
    are refused, and so is dVBE 0."""
    f = dict(bench.figures(0.74, 0.69, 8, 27))
    assert f["dvbe_mv"] == pytest.approx(50) and f["vbe1_v"] == 0.74 and f["vbe8_v"] == 0.69
    assert f["dvbe_err_pct"] == pytest.approx(100 * (50 - ideal_mv(27)) / ideal_mv(27))
    with pytest.raises(BenchError, match="dVBE = -50 mV"):
        bench.figures(0.69, 0.74, 8, 27)
    with pytest.raises(BenchError, match="dVBE = 0 mV"):
        bench.figures(0.7, 0.7, 8, 27)
    assert dict(bench.figures(0.7 + 1e-6, 0.7, 8, 27))["dvbe_mv"] == pytest.approx(1e-3)


def test_header_temperature():
    assert bench.header_temp_c("* tt\n.lib x tt\n.temp -40\n") == -40
    for text in ("* tt\n.lib x tt\n", "* tt\n.temp 27\n.temp 100\n", "* tt\n.temp hot\n"):
        with pytest.raises(BenchError, match=".temp lines, not one"):
            bench.header_temp_c(text)


# ------------------------------------------------------------ saved outputs

def test_saved_output_parses_to_the_same_figures(lib_run):
    _cell, f, log = lib_run
    r = bench_cli(["--parse", str(log), "8", "27"], {})
    assert r.returncode == 0, r.stderr
    assert printed(r.stdout) == pytest.approx(f, rel=1e-5)


def test_case_output_ok():
    r = bench_cli(["--parse", str(CASES / "pnp_output_ok.txt"), "8", "27"], {})
    assert r.returncode == 0, r.stderr
    got = printed(r.stdout)
    assert got["vbe1_v"] == 0.740293 and got["vbe8_v"] == 0.685417
    assert got["dvbe_mv"] == pytest.approx(54.876, abs=1e-3)
    assert got["dvbe_ideal_mv"] == pytest.approx(ideal_mv(27), rel=1e-5)


@pytest.mark.parametrize("case, words", [
    ("pnp_output_missing.txt", "no pnp_vbe line"),
    ("pnp_output_garbled.txt", "unparsed line"),
    ("pnp_output_short.txt", "unparsed line"),
    ("res_output_singular.txt", "singular matrix"),
])
def test_bad_outputs(case, words):
    r = bench_cli(["--parse", str(CASES / case), "8", "27"], {})
    assert r.returncode == 1 and re.search(words, r.stderr), r.stderr


def test_output_printed_twice(tmp_path):
    path = tmp_path / "twice.log"
    path.write_text((CASES / "pnp_output_ok.txt").read_text() + "pnp_vbe 0.74 0.69\n")
    r = bench_cli(["--parse", str(path), "8", "27"], {})
    assert r.returncode == 1 and "printed 2 times" in r.stderr, r.stderr


@pytest.mark.parametrize("count, temp, words", [("1", "27", "COUNT"), ("eight", "27", "COUNT"),
                                                ("08", "27", "COUNT"), ("8", "warm", "TEMP_C"),
                                                ("8", "nan", "TEMP_C")])
def test_garbled_count_or_temperature(count, temp, words):
    r = bench_cli(["--parse", str(CASES / "pnp_output_ok.txt"), count, temp], {})
    assert r.returncode == 1 and words in r.stderr, r.stderr


def test_missing_log(tmp_path):
    r = bench_cli(["--parse", str(tmp_path / "none.log"), "8", "27"], {})
    assert r.returncode == 1 and "none.log" in r.stderr, r.stderr


# ------------------------------------------------------------ refusals

def env_of(netlist, header, tmp_path, temp="27"):
    return {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": "1.8"}


@pytest.fixture
def lib_netlist(tmp_path, lib_run):
    cell, _f, _log = lib_run
    net = tmp_path / "n.spice"
    net.write_text(cell.schematic())
    return cell, net


def test_command_line_prints_the_figures(tmp_path, headers, lib_run, lib_netlist):
    _cell, f, _log = lib_run
    cell, net = lib_netlist
    r = bench_cli([cell.name], env_of(net, headers[27], tmp_path))
    assert r.returncode == 0, r.stderr
    assert printed(r.stdout) == pytest.approx(f, rel=1e-5)


def test_missing_netlist_variable(tmp_path, headers):
    e = env_of("x", headers[27], tmp_path)
    del e["SIGNOFF_NETLIST"]
    r = bench_cli(["c"], e)
    assert r.returncode == 1 and "SIGNOFF_NETLIST is not set" in r.stderr, r.stderr


def test_missing_netlist_file(tmp_path, headers):
    r = bench_cli(["c"], env_of(tmp_path / "none.spice", headers[27], tmp_path))
    assert r.returncode == 1 and "none.spice is missing" in r.stderr, r.stderr


def test_ports_not_a_groups(tmp_path, headers):
    net = tmp_path / "m.spice"
    net.write_text(".subckt m IN OUT S B\nXMIN IN IN S B sky130_fd_pr__pfet_01v8 W=5 L=1\n.ends\n")
    r = bench_cli(["m"], env_of(net, headers[27], tmp_path))
    assert r.returncode == 1 and "a pnp group has E1, one E<count>, B and C" in r.stderr, r.stderr


@pytest.mark.parametrize("temp", ["100", "26.9"])
def test_header_at_another_temperature(tmp_path, headers, lib_netlist, temp):
    cell, net = lib_netlist
    r = bench_cli([cell.name], env_of(net, headers[27], tmp_path, temp))
    assert r.returncode == 1 and "differs from SIGNOFF_TEMP" in r.stderr, r.stderr


def test_garbled_signoff_temp(tmp_path, headers, lib_netlist):
    cell, net = lib_netlist
    r = bench_cli([cell.name], env_of(net, headers[27], tmp_path, "room"))
    assert r.returncode == 1 and "SIGNOFF_TEMP = 'room' is not a number" in r.stderr, r.stderr


def test_header_of_another_kit(tmp_path, lib_netlist):
    cell, net = lib_netlist
    h = tmp_path / "nokit.spice"
    h.write_text(header_text(27, tech.pdk_root() / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"))
    r = bench_cli([cell.name], env_of(net, h, tmp_path))
    assert r.returncode == 1 and "ngspice failed" in r.stderr, r.stderr


def test_shorted_emitter(tmp_path, headers):
    """E8's devices with their emitter on the base, E8 left on its current
    source alone: ngspice gives E8 10 uV, and the bench refuses it."""
    cell = BiasDevices(**LIB)
    text = cell.schematic().replace("XQ8 C B E8", "XQ8 C B B")
    assert text != cell.schematic()
    net = tmp_path / "short.spice"
    net.write_text(text)
    r = bench_cli([cell.name], env_of(net, headers[27], tmp_path))
    assert r.returncode == 1 and "VBE of E8" in r.stderr, r.stderr


@pytest.mark.parametrize("args", [[], ["--parse", "x", "8"], ["a", "b"], ["-c"]])
def test_usage(args):
    r = bench_cli(args, {})
    assert r.returncode == 2 and "chitank.bench.pnp CELL" in r.stderr, r.stderr
