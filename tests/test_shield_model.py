"""The model's shielded mode (chitank.inductor.shield and pi.of_spiral over a
shield): its refusals, its hand values, a second computation against Magic's
extraction, an ngspice run of the written subckt, and the shield's effects."""
import re

import klayout.db as db
import pytest

from chitank import stack, tech
from chitank.build import build_cell, run_magic
from chitank.geometry import Segment
from chitank.inductor import ModelError, pi, writers
from chitank.inductor import shield as shield_mode
from chitank.primitives.shield import Shield
from chitank.primitives.spiral import SquareSpiral
from spicerun import run_ngspice

F_HZ = 2.44e9
CELL = SquareSpiral(3, 10, 2, 250, shield="met1")
BARE = SquareSpiral(3, 10, 2, 250)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("pgs")
    return out, build_cell(CELL, out)


@pytest.fixture(scope="module")
def model(built):
    return pi.of_spiral(CELL, gds=built[1])


def test_shielded_spiral_needs_its_gds():
    with pytest.raises(ModelError, match="built GDS"):
        pi.of_spiral(CELL)


def test_solid_plate_refused_with_the_checks_message(built, tmp_path):
    ly = db.Layout()
    ly.read(str(built[1]))
    li = ly.find_layer(*tech.gds_layers(keys=("met1",))["met1"])
    ly.top_cell().shapes(li).insert(db.Box(-125000, -125000, 125000, 125000))
    path = tmp_path / "plate.gds"
    ly.write(str(path))
    with pytest.raises(ModelError, match="the shield is refused: .*wider than MAX_FINGER_UM"):
        pi.of_spiral(CELL, gds=path)


@pytest.mark.parametrize("coverage", [0.0, -0.1, 1.2])
def test_coverage_out_of_range_refused(coverage):
    with pytest.raises(ModelError):
        shield_mode.split_cox_f(BARE.segments(), coverage)
    with pytest.raises(ModelError):
        shield_mode.r_shield_ohm(Shield(250), coverage)


def test_split_of_a_lone_segment_by_hand():
    seg = Segment((0.0, 0.0), (100.0, 0.0), 10.0, "met5")
    k = stack.caps("nom")
    c_sh, c_sub = shield_mode.split_cox_f([seg], 0.75)
    # area 1000 um2, exposed edge 200 um
    assert c_sh == pytest.approx(0.75 * (1000 * k["met5_met1_overlap"] + 200 * k["met5_met1_fringe"]) * 1e-18,
                                 rel=1e-12, abs=0)
    assert c_sub == pytest.approx(0.25 * (1000 * k["met5_area"] + 200 * k["met5_fringe"]) * 1e-18,
                                  rel=1e-12, abs=0)


def test_r_shield_by_hand():
    sh = Shield(250)
    rsh = stack.sheet_at_ohm_sq("met1", "nom", 27.0)
    side = 250 + 2 * sh.margin_um + sh.spine_um
    expect = rsh * (2 * side / sh.spine_um) / 6 + rsh / (24 * 0.7)
    assert shield_mode.r_shield_ohm(sh, 0.7) == pytest.approx(expect, rel=1e-12)
    assert shield_mode.r_shield_ohm(sh, 0.7, "high", 100.0) > shield_mode.r_shield_ohm(sh, 0.7)


def test_model_uses_the_checked_coverage(model):
    assert model.shield_coverage == pytest.approx(0.7348, abs=1e-4)
    assert model.cox_shield_f > 2 * model.cox_f > 0


def test_shield_raises_q_and_lowers_srf(model):
    bare = pi.of_spiral(BARE)
    assert model.q(F_HZ) > bare.q(F_HZ)
    assert model.srf_hz() < bare.srf_hz()
    assert model.ls_nh == pytest.approx(bare.ls_nh, rel=1e-12)


def test_ngspice_of_the_shielded_subckt(model, tmp_path):
    (tmp_path / "pi.sp").write_text(writers.subckt_pi(model, F_HZ, name="pgs"))
    deck = tmp_path / "ac.sp"
    deck.write_text("* shielded pi\n.include pi.sp\nX1 a 0 0 pgs\nI1 0 a dc 0 ac 1\n"
                    f".control\nac lin 1 {F_HZ:g} {F_HZ:g}\n"
                    f"let lh = imag(v(a))/(2*pi*{F_HZ:g})\nlet qq = imag(v(a))/real(v(a))\n"
                    "print lh qq\n.endc\n.end\n")
    out = run_ngspice(deck)
    got = dict(re.findall(r"^(lh|qq)\s*=\s*([-+\d.eE]+)\s*$", out, re.M))
    assert sorted(got) == ["lh", "qq"], out
    assert float(got["lh"]) * 1e9 == pytest.approx(model.l_nh(F_HZ), rel=0.02)
    assert float(got["qq"]) == pytest.approx(model.q(F_HZ), rel=0.02)


def test_capacitance_to_the_shield_against_magic(built, model):
    """Second computation: Magic's extraction of the built cell, capacitance of
    the spiral's nets to VSS, against the model's capacitance to the shield."""
    out, _gds = built
    mag = out / "mag"
    tcl = mag / "ext.tcl"
    tcl.write_text(f"drc off\nload {CELL.name} -silent\nselect top cell\nextract all\n"
                   "ext2spice cthresh 0\next2spice\nquit -noprompt\n")
    run_magic(tcl, mag)
    text = (mag / f"{CELL.name}.spice").read_text()
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    c_vss = sum(float(v) * scale[u] for a, b, v, u in
                re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([fpa])\s*$", text, re.M)
                if "VSS" in (a, b) and "A" in (a, b))
    assert c_vss > 100e-15, text
    assert abs(model.cox_shield_f - c_vss) / c_vss < 0.15, (model.cox_shield_f, c_vss)
