"""The bias benches (designs/vco/benches/bias*.sp) on the xschem netlists, their
tc correction (chitank.bench.restc, chitank.bench.bias_tc) and the budget's arithmetic
(chitank.budget)."""
import math
import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

from chitank import budget, tech
from chitank.bench import BenchError, restc
from chitank.bench import pnp as pnp_bench
from chitank.bench import res as res_bench
from chitank.bench.bias_tc import corrected_figures
from chitank.primitives.bias_devices import BiasDevices
from configs import whole
from spicerun import run_ngspice
from xschem_run import xschem_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "designs" / "vco" / "benches"
SCHEMATICS = ("vco_bias", "vco_tail")
LIB = dict(ra_w=0.69, rb_w=2.85, pnp_w=3.4, pnp_l=3.4, segments=2, count=8)
POINTS = ("nominal", "vdd_low", "vddb_high", "vddb_low", "both_high", "both_low", "vddb_off")


def kit_lib():
    return tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"


def netlist(sch_dir, out_dir):
    """The two schematics netlisted by xschem as `make vco` does it."""
    for name in SCHEMATICS:
        xschem_netlist(sch_dir / f"{name}.sch", out_dir)
    return out_dir


def run_deck(deck, nets, tmp_path, temp_c=27, corner="tt", log=None):
    """The deck as signoff runs it: its own .lib and .include lines dropped, the
    corner's models, temperature and vdd and the cells put in their place."""
    lines = deck.read_text().splitlines()
    body = [ln for ln in lines[1:] if not ln.lower().startswith((".lib", ".include"))]
    head = [lines[0], f".lib {kit_lib()} {corner}", f".temp {temp_c:g}", ".param vdd=1.8"]
    head += [f".include {nets / (n + '.spice')}" for n in SCHEMATICS]
    run = tmp_path / deck.name
    run.write_text("\n".join(head + body) + "\n")
    out = run_ngspice(run)
    if log is not None:
        log.write_text(out)
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    return netlist(ROOT / "designs" / "vco", tmp_path_factory.mktemp("nets"))


@pytest.fixture(scope="module")
def dc(nets, tmp_path_factory):
    return run_deck(BENCHES / "bias.sp", nets, tmp_path_factory.mktemp("dc"))


def mults(path):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^X(\w+) .* m=(\d+)\s*$", path.read_text(), re.M)}


# ------------------------------------------------------------ the decks as signoff/vco.toml runs them

CONFIG = whole(ROOT / "signoff" / "vco.toml")
DECKS = [b for b in CONFIG.get("bench", []) if "deck" in b]


@pytest.mark.parametrize("bench", DECKS, ids=[b["name"] for b in DECKS])
def test_each_deck_prints_its_rows_figures(nets, tmp_path, bench):
    """One tt run of the deck (and its post script) on the schematic netlists:
    every figure that a row of signoff/vco.toml reads from this bench is printed."""
    log = tmp_path / "run.log"
    printed = set(run_deck(ROOT / bench["deck"], nets, tmp_path, log=log))
    if "post" in bench:
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_RES="",
                   SIGNOFF_CAP="")
        r = subprocess.run(shlex.split(bench["post"]), cwd=ROOT, env=env, capture_output=True, text=True,
                           timeout=120)
        assert r.returncode == 0, r.stdout + r.stderr
        printed |= set(re.findall(r"^(\w+) = \S+$", r.stdout, re.M))
    wanted = {row["figure"].split(".", 1)[1] for row in CONFIG["spec"]
              if row["figure"].split(".", 1)[0] == bench["name"]}
    assert wanted and wanted <= printed, wanted - printed


def test_post_script_fails_on_a_run_without_figures(tmp_path):
    """Operating points inside the supplies, but a log with no figure in it."""
    for point in POINTS:
        shutil.copy(CASES / "op_bounds_op.txt", tmp_path / f"op_{point}.txt")
    (tmp_path / "run.log").write_text("Error: no such vector vtail#branch\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.62", SIGNOFF_TEMP="100", SIGNOFF_RES="high",
               SIGNOFF_CAP="high")
    post = next(b["post"] for b in DECKS if b["name"] == "bias")
    assert shlex.split(post)[-len(POINTS):] == list(POINTS)
    r = subprocess.run(shlex.split(post), cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and "itail_ma missing" in r.stderr, r.stdout + r.stderr


# ------------------------------------------------------------ second computations

def segment_length(text, name):
    """The length of each of a resistor's two equal segments, as the netlist gives it."""
    lengths = {float(v) for v in re.findall(rf"^X{name}\d .* L=(\S+)", text, re.M)}
    assert len(lengths) == 1, text
    return lengths.pop()


def test_ptat_current_against_dvbe_over_rb(nets, dc, tmp_path):
    """The sink's reference is the PTAT current times MP3 / MP2: against dVBE / R_B
    of the pnp and res benches on the bias's devices at tt. The bias runs its pnps
    at 20 uA where the pnp bench puts 10 uA, and MN3 (a diode) and MN4 (under the
    cascode MN4C) sit at unequal VDS, so the two agree within 6%, not closer."""
    text = (nets / "vco_bias.spice").read_text()
    cell = BiasDevices(**dict(LIB, ra_l=segment_length(text, "RA"), rb_l=segment_length(text, "RB")))
    net = tmp_path / f"{cell.name}.spice"
    net.write_text(cell.schematic())
    header = tmp_path / "tt.spice"
    header.write_text(f"* tt\n.lib {kit_lib()} tt\n.temp 27\n.param vdd=1.8\n")
    dvbe_mv = dict(pnp_bench.run(cell.name, net, header, tmp_path / "pnp", 27))["dvbe_mv"]
    r_b_kohm = dict(res_bench.run(cell.name, net, header, tmp_path / "res"))["r_b_kohm"]
    m = mults(nets / "vco_bias.spice")
    gain = m["MP3"] / m["MP2"] * m["MN4"] / m["MN3"]
    ptat_ua = dc["idiode_ma"] * 1e3 / gain
    assert ptat_ua == pytest.approx(dvbe_mv / r_b_kohm, rel=0.06)


def test_tail_against_ratio_times_sink(nets, dc):
    m = mults(nets / "vco_tail.spice")
    assert dc["itail_ma"] == pytest.approx(m["MT"] / m["MD"] * dc["idiode_ma"], rel=0.05)
    assert dc["ivdd_ma"] == pytest.approx(dc["itail_ma"] + dc["idiode_ma"], rel=1e-4)


def test_tc_correction_against_an_instance_line(tmp_path):
    """restc's R(T) / R(tnom) against ngspice on a resistor with the same tc1, tc2 and tnom
    written on its instance line, where ngspice applies them."""
    tc1, tc2, tnom = restc.tc("high")
    (tmp_path / "params.spice").write_text(f".param tc1={tc1!r} tc2={tc2!r} tnom={tnom!r}\n")
    deck = tmp_path / "res_tc_instance.sp"
    shutil.copy(CASES / "res_tc_instance.sp", deck)
    out = run_ngspice(deck)
    got = {int(t): float(v) for t, v in re.findall(r"^r_ratio_at_(-?\d+) = (\S+)$", out, re.M)}
    assert set(got) == {-40, 27, 100}, out
    for t, ratio in got.items():
        assert restc.r_ratio(t, "high") == pytest.approx(ratio, rel=1e-4)
    assert got[100] < 1 < got[-40]


def test_tc_reads_the_library():
    tc1, tc2, tnom = restc.tc("nom")
    assert tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2000, rel=1e-9)
    assert (tc2, tnom) == (2.7e-6, 25.0)
    assert restc.tc("high")[0] < tc1 < restc.tc("low")[0]


@pytest.mark.parametrize("corner, temp", [("nokit", 27), ("nom", "hot"), ("nom", float("nan")), ("nom", 400)])
def test_tc_refuses_garbled_inputs(corner, temp):
    with pytest.raises(restc.TcError):
        restc.r_ratio(temp, corner)


def test_tc_refuses_a_library_without_the_body_model(tmp_path):
    lib = tmp_path / "models_resistors.spice"
    lib.write_text(".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\n.model resbody r tc1 = 1e-3\n.ends\n")
    with pytest.raises(restc.TcError, match="resbody"):
        restc.body_model(lib)
    with pytest.raises(restc.TcError, match="no such file"):
        restc.body_model(tmp_path / "none.spice")


# ------------------------------------------------------------ the post script

def test_corrected_figures_at_ss(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("itail_ma = 2.0\nivdd_ma = 2.125\n")
    out = corrected_figures(log, 100, "high")
    k = 1 / (1 + restc.tc("high")[0] * 75 + 2.7e-6 * 75 ** 2)
    assert out["itail_corr_ma"] == pytest.approx(2.0 * k, rel=1e-9)
    assert out["ivdd_corr_ma"] == pytest.approx(2.125 * k, rel=1e-9)
    assert 1.2 < out["tc_factor"] < 1.25


@pytest.mark.parametrize("text", ["ivdd_ma = 2.1\n", "itail_ma = abc\nivdd_ma = 2.1\n",
                                  "itail_ma = -1\nivdd_ma = 2.1\n", "itail_ma = 2\nitail_ma = 2\nivdd_ma = 2\n"])
def test_corrected_figures_refuse_bad_logs(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        corrected_figures(log, 27, "nom")


def test_corrected_figures_refuse_a_missing_log(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        corrected_figures(tmp_path / "run.log", 27, "nom")


# ------------------------------------------------------------ start-up

def test_ramp_catches_a_cut_start_up_path(nets, tmp_path):
    """The ramp bench on the bias with MPU's source on VSS: no current at all at -40 C.
    Warmer, the core leaves its zero-current state on leakage alone (tt at 27 C
    does), so the case is run cold, where the start-up is what starts it."""
    sch = tmp_path / "designs" / "vco"
    sch.mkdir(parents=True)
    for name in SCHEMATICS:
        shutil.copy(ROOT / "designs" / "vco" / f"{name}.sch", sch)
    r = subprocess.run(["patch", "-p1", "-i", str(CASES / "bias_startup_cut.patch")], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    cut = netlist(sch, tmp_path / "nets")
    assert run_deck(BENCHES / "bias_ramp.sp", cut, tmp_path, temp_c=-40)["err_pct"] > 90
    assert run_deck(BENCHES / "bias_ramp.sp", nets, tmp_path / "nets", temp_c=-40)["err_pct"] < 10


# ------------------------------------------------------------ supply sensitivity

def vdd_terms_pct_per_v(figs):
    """The tail's change per volt of VDD from the devices at the operating point: MT's
    VSD follows VDD, and the sink's drain follows VDD through the cascode's output
    conductance gds(MN4C) gds(MN4) / gm(MN4C)."""
    tail = figs["mt_gds"] / figs["mt_id"]
    sink = figs["mn4c_gds"] * figs["mn4_gds"] / figs["mn4c_gm"] / figs["mn4c_id"]
    return 100 * tail, 100 * sink


def uncascoded(nets, out):
    """The netlists with MN4C taken out and MN4's drain on ISINK."""
    out.mkdir()
    text = (nets / "vco_bias.spice").read_text()
    bias = re.sub(r"^XMN4C .*\n", "", text, flags=re.M).replace("XMN4 N4 D VSS", "XMN4 ISINK D VSS")
    assert bias != text and "XMN4 ISINK D VSS" in bias
    (out / "vco_bias.spice").write_text(bias)
    shutil.copy(nets / "vco_tail.spice", out)
    return out


def test_supply_sensitivity_against_gds_over_gm(nets, dc, tmp_path):
    """The bias bench's figure with VDD and VDDB moved together against the VDD terms
    from gds and gm at tt, within a factor 1.5 (the VDDB path, about 1 %/V, makes the
    rest). With MN4C taken out, the bench's figure leaves that factor."""
    figs = run_deck(CASES / "bias_gm_gds.sp", nets, tmp_path)
    tail, sink = vdd_terms_pct_per_v(figs)
    computed = tail + sink
    assert computed / 1.5 < dc["supply_pct_per_v"] < computed * 1.5
    assert dc["supply_pct_per_v"] > dc["vddb_pct_per_v"]
    plain = run_deck(BENCHES / "bias.sp", uncascoded(nets, tmp_path / "plain"), tmp_path / "plain")
    assert plain["supply_pct_per_v"] > computed * 1.5


# ------------------------------------------------------------ the budget's arithmetic

TABLE = [(1.0, 20.0), (10.0, 10.0)]


def test_gmid_interpolates_in_log_id_w():
    assert budget.gmid_at(TABLE, math.sqrt(10)) == pytest.approx(15.0)
    assert budget.gmid_at(TABLE, 1.0) == 20.0
    with pytest.raises(budget.BudgetError, match="outside"):
        budget.gmid_at(TABLE, 10.01)
    with pytest.raises(budget.BudgetError, match="does not rise"):
        budget.gmid_at(list(reversed(TABLE)), 5.0)


def corner(r_spiral=300.0):
    return budget.Corner(name="x", temp_c=27, res="nom", gmid_n=TABLE, gmid_p=TABLE, w_n_um=100.0,
                         w_p_um=100.0, gds_n_ms_per_ma=1.0, gds_p_ms_per_ma=0.0, r_spiral_ohm=r_spiral,
                         r_bank_ohm=math.inf, r_var_ohm=math.inf)


def test_loop_gain_by_hand():
    """Tail 2 mA: 1 mA a side at 10 uA/um, gm/Id 10, gm 10 mS each; gds 1 mS, 0.5 mS
    across; Rp = 1 / (1/300 + 0.5 mS) = 260.9 ohm; gain 10 mS x 260.9 = 2.609."""
    c = corner()
    assert c.gm_ms(2.0) == pytest.approx((10.0, 10.0))
    assert c.rp_ohm(2.0) == pytest.approx(1 / (1 / 300 + 0.5e-3))
    assert c.loop_gain(2.0) == pytest.approx(10e-3 * 1 / (1 / 300 + 0.5e-3))
    assert c.swing_vpp(2.0) == pytest.approx(8 / math.pi * 2e-3 * c.rp_ohm(2.0))
    least = c.least_tail_ma()
    assert c.loop_gain(least) == pytest.approx(2.0, abs=1e-6)
    assert c.loop_gain(least * 0.99) < 2.0


def test_least_tail_refuses_a_tank_that_cannot_start():
    with pytest.raises(budget.BudgetError, match="no tail"):
        corner(r_spiral=10.0).least_tail_ma()


def test_total_current_and_worst_in_both_orders():
    assert budget.total_ma(2.0, 16, 0.04, 1.2) == pytest.approx(2.0 * 17 / 16 * 1.2 * 1.12)
    assert budget.worst({"ss": 2.1, "tt": 3.4}) == ("ss", 2.1)
    assert budget.worst({"tt": 3.4, "ss": 2.1}) == ("ss", 2.1)
    with pytest.raises(budget.BudgetError):
        budget.total_ma(2.0, 0)
    with pytest.raises(budget.BudgetError):
        budget.worst({})


def test_r_of_q_by_hand():
    assert budget.r_of_q(20.0, 400.0) == pytest.approx(20 / (2 * math.pi * 2.44e9 * 400e-15))
    with pytest.raises(budget.BudgetError):
        budget.r_of_q(0.0, 400.0)


def test_figures_refuse_a_name_printed_twice(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("x = 1\nx = 2\n")
    with pytest.raises(budget.BudgetError, match="twice"):
        budget.figures(log)
    with pytest.raises(budget.BudgetError, match="no such file"):
        budget.figures(tmp_path / "none.log")
