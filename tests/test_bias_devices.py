"""chitank.primitives.bias_devices: the refusals just past each rule (a width
that is not the kit's, a length one grid step short, segments below 1, an
emitter size or count the group does not take, garbled parameters, a cells
file of another kit), the name, the schematic, the drawn spacings and
ports, and what Magic makes of the built cell: the devices it extracts (the
two resistors' segments at the drawn w and l, 9 pnps), its full DRC, the
device lines of its ext2spice netlist against schematic(), and netgen's LVS
of the two with the kit's setup."""
import re
import shutil
import subprocess
from collections import Counter

import klayout.db as db
import pytest

from chitank import cells as cells_mod
from chitank import mimrules, tech
from chitank.build import build_cell, run_magic
from chitank.cells import CellsError, load
from chitank.primitives import ParameterError
from chitank.primitives import pnp
from chitank.primitives.bias_devices import BiasDevices, space_rules
from chitank.primitives.guard_ring import PSUBDIFF
from chitank.primitives.pnp import model_sizes_um, pnp_rules
from chitank.primitives.res_xhigh_po import ResXhighPo, kit_widths_um

STEP_UM = 0.005
# the library's cell (proposed for designs/primitives/cells.toml; the docstring of
# chitank/primitives/bias_devices.py gives the reasons)
LIB = dict(ra_w=0.69, ra_l=7.925, rb_w=2.85, rb_l=3.775, pnp_w=3.4, pnp_l=3.4, segments=2, count=8)
WIDTHS = sorted(kit_widths_um())
SIZES = sorted(model_sizes_um())


def nm(x_um):
    return round(x_um * 1000)


def region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r.merged()


def params(**over):
    p = dict(LIB)
    p.update(over)
    return p


def l_min_um(w_um):
    """The shortest l: a body as long as the uhrpoly width rule, plus what Magic adds."""
    return round(mimrules.rules()["uhrpoly_width_um"] + mimrules.extracted_length_offset_um(mimrules.UHRPOLY, w_um), 6)


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("key", ["ra_w", "rb_w"])
def test_width_one_step_off_the_kits_refused(key):
    for w in WIDTHS:
        BiasDevices(**params(**{key: w}))
        for bad in (round(w - STEP_UM, 3), round(w + STEP_UM, 3)):
            with pytest.raises(ParameterError, match="not one of the kit's widths"):
                BiasDevices(**params(**{key: bad}))


@pytest.mark.parametrize("wkey, lkey", [("ra_w", "ra_l"), ("rb_w", "rb_l")])
def test_length_one_step_short_refused(wkey, lkey):
    w = LIB[wkey]
    BiasDevices(**params(**{lkey: l_min_um(w)}))
    with pytest.raises(ParameterError, match=r"P\+ poly\.1a"):
        BiasDevices(**params(**{lkey: round(l_min_um(w) - STEP_UM, 3)}))


def test_segments_below_one_refused():
    BiasDevices(**params(segments=1))
    with pytest.raises(ParameterError, match="segments = 0 is below 1"):
        BiasDevices(**params(segments=0))


def test_emitter_size_one_step_off_refused():
    w, l = SIZES[-1]
    with pytest.raises(ParameterError, match="not a size that the kit models"):
        BiasDevices(**params(pnp_w=round(w + STEP_UM, 3), pnp_l=l))
    with pytest.raises(ParameterError, match="not a size that the kit models"):
        BiasDevices(**params(pnp_w=w, pnp_l=round(l - STEP_UM, 3)))


@pytest.mark.parametrize("count", [7, 9, 1])
def test_count_not_a_common_centroid_refused(count):
    with pytest.raises(ParameterError, match="odd square"):
        BiasDevices(**params(count=count))
    assert BiasDevices(**params(count=24)).count == 24


@pytest.mark.parametrize("key, bad", [("ra_w", "0.69"), ("ra_w", None), ("ra_l", float("nan")),
                                      ("rb_w", True), ("rb_l", float("inf")), ("rb_l", (3.775,)),
                                      ("pnp_w", "3.4"), ("pnp_l", None), ("segments", 2.0),
                                      ("segments", "2"), ("segments", True), ("count", 8.0), ("count", None)])
def test_garbled_parameter_refused(key, bad):
    with pytest.raises(ParameterError):
        BiasDevices(**params(**{key: bad}))


def test_off_grid_length_refused():
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        BiasDevices(**params(ra_l=7.9275))


def _cells_file(tmp_path, kit, extra="", **over):
    body = "".join(f"{k} = {v!r}\n" for k, v in params(**over).items())
    path = tmp_path / "cells.toml"
    path.write_text(f'# written by tests/test_bias_devices.py\nkit = "{kit}"\n\n[[cell]]\n'
                    f'primitive = "bias_devices"\n{body}{extra}')
    return path


@pytest.fixture
def registered(monkeypatch):
    """The primitive registered as chitank/cells.py will register it."""
    monkeypatch.setitem(cells_mod.PRIMITIVES, BiasDevices.primitive, BiasDevices)


def test_cells_file_loads_the_cell(tmp_path, registered):
    cell, = load(_cells_file(tmp_path, "sky130"))
    assert isinstance(cell, BiasDevices) and cell.name == BiasDevices(**LIB).name


def test_cells_file_of_nokit_refused(tmp_path, registered):
    with pytest.raises(CellsError, match="nokit"):
        load(_cells_file(tmp_path, "nokit"))


@pytest.mark.parametrize("extra, over, words", [
    ("segments_b = 2\n", {}, "unknown key"),
    ("ra_w = 0.5\n", {}, "not TOML"),
    ("", {"ra_w": 0.5}, "not one of the kit's widths"),
    ("", {"segments": 0}, "segments = 0 is below 1"),
    ("", {"rb_l": "3.775"}, "is not a number"),
])
def test_cells_file_with_a_bad_entry(tmp_path, registered, extra, over, words):
    with pytest.raises(CellsError, match=words):
        load(_cells_file(tmp_path, "sky130", extra, **over))


def test_cells_file_missing_a_key(tmp_path, registered):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "sky130"\n[[cell]]\nprimitive = "bias_devices"\nra_w = 0.69\nra_l = 7.925\n')
    with pytest.raises(CellsError, match=r"missing key\(s\) \['rb_w', 'rb_l', 'pnp_w', 'pnp_l'\]"):
        load(path)


# ---------------------------------------------------------------- name, ports, schematic

def test_name_and_ports():
    cell = BiasDevices(**LIB)
    assert cell.name == "bias_devices_rw0p69_2p85_l7p925_3p775_s2_pnp_w3p4_l3p4_1to8"
    assert cell.ports == ["RA1", "RA2", "RB1", "RB2", "E1", "E8", "B", "C"]
    assert BiasDevices(**params(count=24, segments=1)).name.endswith("_s1_pnp_w3p4_l3p4_1to24")
    assert BiasDevices.defaults == {"segments": 1, "count": 8}
    assert set(BiasDevices.keys) == set(LIB)


def test_schematic():
    cell = BiasDevices(**LIB)
    text = cell.schematic()
    ra, rb = ResXhighPo(0.69, 7.925), ResXhighPo(2.85, 3.775)
    model = model_sizes_um()[(3.4, 3.4)]
    assert f".subckt {cell.name} RA1 RA2 RB1 RB2 E1 E8 B C\n" in text
    assert (f"XRA1 RA1 RA_J1 C {ra.device} l=7.925\nXRA2 RA_J1 RA2 C {ra.device} l=7.925\n"
            f"XRB1 RB1 RB_J1 C {rb.device} l=3.775\nXRB2 RB_J1 RB2 C {rb.device} l=3.775\n"
            f"XQ1 C B E1 {model}\nXQ8 C B E8 {model} m=8\n.ends\n") in text
    one = BiasDevices(**params(segments=1)).schematic()
    assert f"XRA1 RA1 RA2 C {ra.device} l=7.925\nXRB1 RB1 RB2 C {rb.device} l=3.775\n" in one


def test_tcl_ports_in_order():
    cell = BiasDevices(**LIB)
    text = cell.draw().text()
    made = dict(re.findall(r"^label (\S+) .*\nport make (\d+)$", text, re.M))
    assert sorted(made, key=lambda p: int(made[p])) == cell.ports
    assert sorted(int(v) for v in made.values()) == list(range(1, 9))


# ---------------------------------------------------------------- geometry

CELLS = [LIB, params(segments=3), params(ra_w=0.35, rb_w=5.73, segments=1), params(pnp_w=0.68, pnp_l=0.68)]


@pytest.mark.parametrize("p", CELLS, ids=lambda p: BiasDevices(**p).name)
def test_on_grid(p):
    cell = BiasDevices(**p)
    g = nm(pnp_rules()["grid_um"])
    lay = cell.layout_nm()
    for _layer, b, role in lay["shapes"]:
        assert all(v % g == 0 for v in b) and b[2] > b[0] and b[3] > b[1], role
    for _layer, b in lay["ports"].values():
        assert all(v % g == 0 for v in b)


@pytest.mark.parametrize("p", CELLS, ids=lambda p: BiasDevices(**p).name)
def test_resistors_inside_their_ring_clear_of_it_and_of_each_other(p):
    """Every resistor shape lies inside the resistors' ring, at least s_r from
    its inner edge; R_A and R_B at least s_r apart; s_r the largest of the
    spacing rules read from the kit."""
    cell = BiasDevices(**p)
    lay = cell.layout_nm()
    s_r = nm(max(space_rules().values()))
    assert cell.spacing_nm() == s_r
    inner = db.Box(*(nm(v) for v in lay["res_ring"].inner_box_um()))
    for k in ("A", "B"):
        res = region([b for layer, b, role in lay["shapes"] if role.startswith(f"R_{k} ")])
        assert (res.sized(s_r) - db.Region(inner)).is_empty(), k
    a = region([b for _l, b, role in lay["shapes"] if role.startswith("R_A ")])
    b = region([b for _l, b, role in lay["shapes"] if role.startswith("R_B ")])
    assert a.separation_check(b, s_r).is_empty() and (a & b).is_empty()


@pytest.mark.parametrize("p", CELLS, ids=lambda p: BiasDevices(**p).name)
def test_rings_apart_and_bridged(p):
    """The two p+ rings are the gap apart (at least the group's E<count>
    port's metal2 and met2.2, and diff/tap.3), and one metal1 bridge
    overlaps the metal1 of both."""
    cell = BiasDevices(**p)
    lay = cell.layout_nm()
    r = pnp_rules()
    rout = tuple(nm(v) for v in lay["res_ring"].outer_box_um())
    gout = tuple(nm(v) for v in lay["group_ring"].outer_box_um())
    gap = gout[0] - rout[2]
    assert gap == cell.gap_nm() >= max(cell.group.array.ext + nm(r["met2_space_um"]), nm(r["diff_space_um"]))
    p_res = region([tuple(nm(v) for v in b[1:]) for b in lay["res_ring"].boxes() if b[0] == PSUBDIFF])
    p_grp = region([tuple(nm(v) for v in b[1:]) for b in lay["group_ring"].boxes() if b[0] == PSUBDIFF])
    assert p_res.separation_check(p_grp, nm(r["diff_space_um"])).is_empty()
    bridge, = [b for layer, b, role in lay["shapes"] if role == "substrate bridge"]
    for ring in (lay["res_ring"], lay["group_ring"]):
        m1 = region([tuple(nm(v) for v in b[1:]) for b in ring.boxes() if b[0] == "metal1"])
        assert not (m1 & db.Region(db.Box(*bridge))).is_empty()


@pytest.mark.parametrize("p", CELLS, ids=lambda p: BiasDevices(**p).name)
def test_ports_on_metal2_outside_the_rings(p):
    cell = BiasDevices(**p)
    lay = cell.layout_nm()
    rout = tuple(nm(v) for v in lay["res_ring"].outer_box_um())
    ports = lay["ports"]
    assert set(ports) == set(cell.ports) - {"C"}
    assert all(layer == pnp.METAL2 for layer, _b in ports.values())
    for k in ("RA1", "RA2", "RB1", "RB2"):
        b = ports[k][1]
        assert b[3] == rout[1] or b[1] == rout[3], k
    m2 = region([b for layer, b, _r in lay["shapes"] if layer == pnp.METAL2])
    assert m2.space_check(nm(pnp_rules()["met2_space_um"])).is_empty()
    # one metal2 piece for each port
    for name, (_layer, b) in ports.items():
        hit = [q for q in m2.each() if not (db.Region(q) & db.Region(db.Box(*b))).is_empty()]
        assert len(hit) == 1, name
    assert m2.count() == len(ports)


def test_segment_ends_both_at_the_bottom_for_an_even_count():
    lay = BiasDevices(**LIB).layout_nm()
    rout = tuple(nm(v) for v in lay["res_ring"].outer_box_um())
    assert all(lay["ports"][k][1][3] == rout[1] for k in ("RA1", "RA2", "RB1", "RB2"))
    lay3 = BiasDevices(**params(segments=3)).layout_nm()
    r3 = tuple(nm(v) for v in lay3["res_ring"].outer_box_um())
    assert lay3["ports"]["RA2"][1][1] == r3[3] and lay3["ports"]["RA1"][1][3] == r3[1]


# ---------------------------------------------------------------- built, extracted and checked

def _magic(tmp, cell, script):
    tcl = tmp / "mag" / "run.tcl"
    tcl.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\n{script}quit -noprompt\n")
    return run_magic(tcl, tmp / "mag")


BUILT = [LIB, params(ra_w=0.35, rb_w=5.73, ra_l=4, rb_l=2, segments=3, pnp_w=0.68, pnp_l=0.68)]


@pytest.fixture(scope="module", params=BUILT, ids=lambda p: BiasDevices(**p).name)
def built(request, tmp_path_factory):
    """The cell built by chitank.build and extracted by Magic (ext2spice lvs)."""
    cell = BiasDevices(**request.param)
    tmp = tmp_path_factory.mktemp(cell.name)
    build_cell(cell, tmp)
    _magic(tmp, cell, "extract all\next2spice lvs\next2spice\n")
    return cell, tmp, (tmp / "mag" / f"{cell.name}.spice").read_text()


def instances(text):
    """[(nets, model, params)] of the X lines of a netlist (continuation lines
    joined, Magic's **devattr comments dropped); the model is the word that
    names the kit's device."""
    out = []
    for line in text.replace("\n+", " ").splitlines():
        w = line.split()
        if not w or not w[0].startswith("X"):
            continue
        k = next(i for i, t in enumerate(w) if t.startswith("sky130_fd_pr__"))
        out.append((w[1:k], w[k], w[k + 1:]))
    return out


def device_lines(text, ports):
    """A Counter of the devices as LVS compares them: each net that is not a
    port written '*', a resistor's two ends in sorted order, m=N counted as N
    devices."""
    out = Counter()
    for nets, model, prm in instances(text):
        nets = [n if n in ports else "*" for n in nets]
        if "res_xhigh_po" in model:
            nets = sorted(nets[:2]) + nets[2:]
        m = [int(p[2:]) for p in prm if p.startswith("m=")]
        prm = [p for p in prm if not p.startswith("m=")]
        out[(tuple(nets), model, tuple(prm))] += m[0] if m else 1
    return out


def test_magic_extracts_the_resistors_at_the_drawn_w_and_l(built):
    cell, _tmp, text = built
    assert f".subckt {cell.name} {' '.join(cell.ports)}" in text.replace("\n+", "")
    for k, res in cell.res.items():
        segs = [(nets, prm) for nets, model, prm in instances(text) if model == res.device]
        assert len(segs) == res.segments, (k, text)
        assert all(prm == [f"l={res.l_um:g}"] and nets[2] == "C" for nets, prm in segs), text
        # one series chain from R<k>1 to R<k>2
        ends = Counter(n for nets, _p in segs for n in nets[:2])
        assert ends[f"R{k}1"] == ends[f"R{k}2"] == 1
        assert all(v == 2 for n, v in ends.items() if n not in (f"R{k}1", f"R{k}2")), ends
        assert len(ends) == res.segments + 1


def test_magic_extracts_the_nine_pnps(built):
    cell, _tmp, text = built
    q = [(nets, model) for nets, model, _p in instances(text) if model.startswith(pnp.base_model())]
    assert len(q) == cell.count + 1
    assert {m for _n, m in q} == {cell.group.model}
    assert all(n[:2] == ["C", "B"] for n, _m in q)
    assert Counter(n[2] for n, _m in q) == {"E1": 1, f"E{cell.count}": cell.count}


def test_extracted_devices_are_the_schematics(built):
    """What signoff's LVS compares: the ext2spice netlist's device lines equal
    schematic()'s, nets inside the cell as '*', m counted out."""
    cell, _tmp, text = built
    got = device_lines(text, cell.ports)
    want = device_lines(cell.schematic(), cell.ports)
    assert got == want, (got, want)
    assert sum(want.values()) == 2 * cell.segments + cell.count + 1


def test_netgen_lvs_matches(built):
    """netgen with the kit's setup (libs.tech/netgen/sky130A_setup.tcl):
    Magic's netlist against schematic(), circuits match uniquely."""
    cell, tmp, _text = built
    exe = shutil.which("netgen")
    if exe is None:
        pytest.fail("netgen is not on PATH: the check cannot run")
    setup = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "netgen" / f"{tech.PDK_VARIANT}_setup.tcl"
    assert setup.is_file(), setup
    out = tmp / "lvs.out"
    r = subprocess.run([exe, "-batch", "lvs", f"{tmp / 'mag' / cell.name}.spice {cell.name}",
                        f"{tmp / 'spice' / cell.name}.spice {cell.name}", str(setup), str(out)],
                       capture_output=True, text=True, timeout=300, cwd=tmp, stdin=subprocess.DEVNULL)
    report = out.read_text() if out.is_file() else ""
    assert r.returncode == 0, r.stdout + r.stderr
    assert "Final result: Circuits match uniquely." in report, report[-3000:]


def test_magic_full_drc_is_clean(built):
    cell, tmp, _text = built
    out = _magic(tmp, cell, "drc style drc(full)\ndrc on\ndrc check\ndrc catchup\n"
                            "puts \"DRC COUNT [drc list count total]\"\n"
                            "foreach {w b} [drc listall why] { puts \"WHY $w\" }\n")
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, re.findall(r"^WHY (.*)$", out, re.M)


def test_kit_klayout_drc_is_clean(built):
    """The kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc) on the
    built GDS, front and back end and off-grid checks, one thread, as
    signoff's DRC runs it: no marker."""
    import klayout.rdb as rdb
    cell, tmp, _text = built
    exe = shutil.which("klayout")
    if exe is None:
        pytest.fail("klayout is not on PATH: the check cannot run")
    deck = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "klayout" / "drc" / f"{tech.PDK_VARIANT}_mr.drc"
    assert deck.is_file(), deck
    report = tmp / "klayout_drc.lyrdb"
    r = subprocess.run([exe, "-b", "-r", str(deck), "-rd", f"input={tmp / 'gds' / cell.name}.gds",
                        "-rd", f"report={report}", "-rd", f"top_cell={cell.name}", "-rd", f"topcell={cell.name}",
                        "-rd", "thr=1", "-rd", "threads=1", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
                       capture_output=True, text=True, timeout=600, cwd=tmp, stdin=subprocess.DEVNULL)
    assert r.returncode == 0 and report.is_file(), r.stdout[-3000:] + r.stderr[-3000:]
    db_ = rdb.ReportDatabase()
    db_.load(str(report))
    marks = Counter(db_.category_by_id(item.category_id()).name() for item in db_.each_item())
    assert not marks, marks
