"""chitank.primitives.varactor: the kit's device and its (absent) bins, the
refusals just past each rule, the drawn rows, gates, contacts, well and ring,
what Magic extracts from the built pair (gates on P and N, both wells on
VTUNE), Magic's full rules on it (licon.16 on every varactor gate, and
nothing else) with the taps check that stands in for that rule, and the
model's least Q over the legal sizes (the out-of-reach record of q_min)."""
import math
import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from chitank import tech
from chitank.build import build_cell, run_magic
from chitank.cells import CellsError, load
from chitank.check import taps
from chitank.primitives import ParameterError
from chitank.primitives import varactor as var
from chitank.primitives.varactor import BUS_UM, Varactor, VaractorPair, var_rules
from spicerun import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
STEP_UM = 0.005
MODEL = "sky130_fd_pr__cap_var_lvt"


def nm(x_um):
    return round(x_um * 1000)


def region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r.merged()


# ---------------------------------------------------------------- the kit's device

def test_model_and_terminals_from_the_tech_file():
    assert var.model() == MODEL
    cls, name, terms, sub, params = var.extraction_line()
    assert (cls, name) == ("subcircuit", MODEL)
    assert terms == "*nndiff"                 # the n+ tap beside the gate
    assert "pwell" in sub.split(",")[0] or "space" in sub  # the substrate, not the nwell
    assert set(params) == {"l=l", "w=w"}


def test_rules_read_from_the_tech_file():
    r = var_rules()
    for key in ("var_length_um", "var_width_um", "tap_var_overhang_um", "nsc_var_space_um",
                "nsd_licon_enc_um", "nwell_var_poly_enc_um", "psd_nwell_space_um"):
        assert r[key] > 0, key
        assert abs(r[key] / STEP_UM - round(r[key] / STEP_UM)) < 1e-6, key


def test_varac5_read_from_a_made_up_tech_file(tmp_path):
    """varac.5 is the grow of the drc style's templayer var_poly_no_nwell; a
    file without that templayer is refused."""
    text = tech.magic_tech_path().read_text(errors="replace")
    out = tmp_path / "made_up.tech"
    out.write_text(text.replace("templayer var_poly_no_nwell", "templayer var_poly_renamed"))
    var_rules.cache_clear()
    try:
        with pytest.raises(tech.KitError, match="var_poly_no_nwell"):
            var_rules(str(out))
    finally:
        var_rules.cache_clear()


def test_the_kits_model_has_no_bins():
    """The kit's cap_var_lvt is one .subckt with a charge expression and no
    .model card: ngspice takes any W and L, and the reader finds no bin."""
    path = var.model_path()
    text = path.read_text()
    assert re.search(r"^\.subckt\s+" + MODEL + r"\s", text, re.M)
    assert not re.search(r"^\.model\b", text, re.M | re.I)
    assert var.model_bins(MODEL, str(path)) == ()


@pytest.fixture
def binned(monkeypatch):
    """A made-up model file whose cap_var_lvt has two bins (tests/cases)."""
    path = CASES / "varactor_model_binned.spice"
    assert path.read_text().startswith("* made-up model file")
    monkeypatch.setattr(var, "model_path", lambda name=None: path)
    return var.model_bins(MODEL, str(path))


def test_bins_read_from_a_made_up_model_file(binned):
    assert binned == ((0.18, 0.5, 1.0, 5.0), (0.5, 2.0, 1.0, 10.0))


@pytest.mark.parametrize("w, l", [(5, 0.18), (1, 0.18), (10, 2), (10, 0.5), (5, 0.5)])
def test_sizes_on_bin_edges_are_in(binned, w, l):
    Varactor(w, l, 1)


@pytest.mark.parametrize("w, l", [(5 + STEP_UM, 0.18), (10 + STEP_UM, 2), (1, 2 + STEP_UM),
                                  (5 + STEP_UM, 0.495)])
def test_sizes_one_step_past_the_bins_refused(binned, w, l):
    with pytest.raises(ParameterError, match="in no bin"):
        Varactor(round(w, 3), round(l, 3), 1)


def test_a_model_card_without_a_bin_key_refused(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text(f".subckt {MODEL} c0 c1 b w=1 l=1\n.model cv.1 nmos\n+ lmin=1e-7 lmax=1e-6 wmin=1e-6\n"
                    f".ends {MODEL}\n")
    with pytest.raises(tech.KitError, match="no wmax"):
        var.model_bins(MODEL, str(path))


def test_no_subckt_in_the_model_file_refused(tmp_path):
    path = tmp_path / "none.spice"
    path.write_text("* no varactor here\n")
    with pytest.raises(tech.KitError, match="no .subckt"):
        var.model_bins(MODEL, str(path))


# ---------------------------------------------------------------- refusals

def test_length_one_step_under_var1_refused():
    lmin = var_rules()["var_length_um"]
    with pytest.raises(ParameterError, match=r"var\.1"):
        Varactor(1, round(lmin - STEP_UM, 3), 1)
    Varactor(1, lmin, 1)


def test_width_one_step_under_var2_refused():
    wmin = var_rules()["var_width_um"]
    with pytest.raises(ParameterError, match=r"var\.2"):
        VaractorPair(round(wmin - STEP_UM, 3), 0.18, 1)
    VaractorPair(wmin, 0.18, 1)


@pytest.mark.parametrize("w, l", [(1.0025, 0.18), (1, 0.1825)])
def test_off_grid_refused(w, l):
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        Varactor(w, l, 1)


@pytest.mark.parametrize("field, bad", [("w", "1"), ("w", True), ("w", float("nan")), ("l", None),
                                        ("l", float("inf")), ("nf", 1.5), ("nf", "2"), ("nf", True)])
def test_garbled_parameter_refused(field, bad):
    params = dict(w=1, l=0.18, nf=2)
    params[field] = bad
    with pytest.raises(ParameterError):
        VaractorPair(**params)


def test_no_gates_refused():
    with pytest.raises(ParameterError, match="below 1"):
        VaractorPair(1, 0.18, 0)


def test_cells_file_refuses_nokit(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "nokit"\n[[cell]]\nprimitive = "varactor"\nw = 1\nl = 0.18\nnf = 4\n')
    with pytest.raises(CellsError, match="nokit"):
        load(path)


def test_cells_file_refuses_a_short_gate(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "sky130"\n[[cell]]\nprimitive = "varactor"\nw = 1\nl = 0.175\nnf = 4\n')
    with pytest.raises(CellsError, match=r"var\.1"):
        load(path)


def test_test_cell_in_cells_toml():
    cells = [c for c in load(ROOT / "designs" / "primitives" / "cells.toml") if isinstance(c, VaractorPair)]
    assert len(cells) == 1
    names = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    assert cells[0].name in names


# ---------------------------------------------------------------- geometry

CONFIGS = [(1, 0.18, 1), (1, 0.18, 4), (2, 0.5, 3), (1.5, 1, 2)]


def shapes(v, layer=None, role=None):
    return [b for lay, b, rl in v.shapes_nm() if (layer is None or lay == layer) and (role is None or role in rl)]


@pytest.mark.parametrize("cfg", CONFIGS)
def test_gates_and_contact_columns(cfg):
    v = Varactor(*cfg)
    r = var_rules()
    gates = shapes(v, var.VARACTOR)
    assert len(gates) == v.nf
    x0, y0, x1, y1 = v.row_nm()
    assert all(g[1] == y0 and g[3] == y1 and g[3] - g[1] == nm(v.w_um) and g[2] - g[0] == nm(v.l_um)
               for g in gates)
    cols = shapes(v, var.TAP_CONTACT)
    assert len(cols) == v.nf + 1
    s10 = nm(r["nsc_var_space_um"])
    for c in cols:
        assert x0 <= c[0] and c[2] <= x1
        assert c[1] - y0 >= nm(r["nsd_licon_enc_um"]) and y1 - c[3] >= nm(r["nsd_licon_enc_um"])
        assert min(abs(c[0] - g[2]) if c[0] >= g[2] else abs(g[0] - c[2]) for g in gates) >= s10
    # the row runs var.4 past the outermost gates
    assert gates[0][0] - x0 >= nm(r["tap_var_overhang_um"]) and x1 - gates[-1][2] >= nm(r["tap_var_overhang_um"])


@pytest.mark.parametrize("cfg", CONFIGS)
def test_every_column_reaches_the_vtune_bus_and_every_gate_the_strap(cfg):
    v = Varactor(*cfg)
    m1 = region(shapes(v, var.METAL1, "VTUNE"))
    assert m1.count() == 1  # the strips and the bus are one piece of metal1
    bus = shapes(v, var.METAL1, "VTUNE bus")[0]
    assert bus[1] == 0 and bus[3] == nm(BUS_UM)
    poly = region(shapes(v, var.POLY) + shapes(v, var.VARACTOR))
    assert poly.count() == 1  # gates, end caps and strap: one poly net
    strap, pc = v._strap_nm()
    r = var_rules()
    assert pc[1] - v.row_nm()[3] >= nm(r["pc_diff_space_um"])  # licon.14
    gm1 = region(shapes(v, var.METAL1, "gate bus"))
    assert (gm1 & m1).is_empty()


def test_pair_one_well_both_rows_gates_apart():
    p = VaractorPair(1, 0.18, 4)
    lay = p.layout_nm()
    r = var_rules()
    well = lay["nwell"]
    rows = [b for lay_, b, role in lay["shapes"] if lay_ == var.TAP]
    assert len(rows) == 2 and rows[0][1] > 0 > rows[1][3]  # P's row above y = 0, N's below
    et, ep = nm(r["nwell_nsd_enc_um"]), nm(r["nwell_var_poly_enc_um"])
    for b in rows:
        assert well[0] <= b[0] - et and well[1] <= b[1] - et and b[2] + et <= well[2] and b[3] + et <= well[3]
    for lay_, b, _role in lay["shapes"]:
        if lay_ in (var.POLY, var.VARACTOR):
            assert well[0] <= b[0] - ep and well[1] <= b[1] - ep and b[2] + ep <= well[2] and b[3] + ep <= well[3]
    # the two VTUNE buses meet in one, between the rows
    vt = lay["ports"]["VTUNE"][1]
    assert vt[1] == -nm(BUS_UM) and vt[3] == nm(BUS_UM)
    assert lay["ports"]["P"][1][1] > rows[0][3] and lay["ports"]["N"][1][3] < rows[1][1]
    # the ring: its tap diff/tap.11 from the well, and nothing p+ inside the well
    ix0, iy0, ix1, iy1 = (nm(v) for v in lay["ring"].inner_box_um())
    s11 = nm(r["psd_nwell_space_um"])
    assert ix0 <= well[0] - s11 and iy0 <= well[1] - s11 and well[2] + s11 <= ix1 and well[3] + s11 <= iy1


def test_schematic():
    p = VaractorPair(1, 0.18, 270)
    text = p.schematic()
    assert f".subckt {p.name} P N VTUNE VSS" in text
    lines = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert lines == [["XCP", "P", "VTUNE", "VSS", MODEL, "w=1", "l=0.18", "m=270"],
                     ["XCN", "N", "VTUNE", "VSS", MODEL, "w=1", "l=0.18", "m=270"]]


def test_tcl_ports():
    text = VaractorPair(1, 0.18, 2).draw().text()
    ports = re.findall(r"label (\w+) FreeSans.*\nport make (\d+)", text)
    assert ports == [("P", "1"), ("N", "2"), ("VTUNE", "3"), ("VSS", "4")]


# ---------------------------------------------------------------- built, extracted, checked by Magic

def _magic(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    tcl = folder / "run.tcl"
    tcl.write_text(script + "quit -noprompt\n")
    return run_magic(tcl, folder)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("varactor")
    cell = VaractorPair(1, 0.18, 5)
    build_cell(cell, tmp)
    return cell, tmp


def test_magic_extracts_gates_on_p_and_n_and_both_wells_on_vtune(built):
    cell, tmp = built
    _magic(tmp / "mag", f"load {cell.name}\nextract all\next2spice lvs\next2spice\n")
    text = (tmp / "mag" / f"{cell.name}.spice").read_text()
    assert f".subckt {cell.name} P N VTUNE VSS" in text
    devices = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert Counter((d[1], d[2], d[3], d[4]) for d in devices) == {("P", "VTUNE", "VSS", MODEL): 5,
                                                                   ("N", "VTUNE", "VSS", MODEL): 5}
    assert all(sorted(d[5:]) == ["l=0.18", "w=1"] for d in devices)
    # no net but the ports: the nwell (and so both wells) is VTUNE, not a node of its own
    ext = (tmp / "mag" / f"{cell.name}.ext").read_text()
    nodes = set(re.findall(r'^node "([^"]+)"', ext, re.M)) | set(re.findall(r'^substrate "([^"]+)"', ext, re.M))
    assert nodes == {"P", "N", "VTUNE", "VSS"}


def test_magic_full_rules_mark_only_the_varactor_gates(built):
    """Magic's drc(full), on the GDS as signoff reads it: no marker but
    licon.16, one on each varactor gate, exactly its box."""
    cell, tmp = built
    gds = tmp / "gds" / f"{cell.name}.gds"
    out = _magic(tmp / "drc", f"gds read {gds}\nload {cell.name}\nselect top cell\nunits internal\n"
                              "drc euclidean on\ndrc style drc(full)\nbox grow center 10um\ndrc check\n"
                              "drc catchup\nunits microns print\nputs \"STYLE [drc list style]\"\n"
                              "foreach {why boxes} [drc listall why] { foreach b $boxes { puts \"MARK $b $why\" } }\n")
    assert "STYLE drc(full)" in out, out
    marks = re.findall(r"^MARK (\S+)um (\S+)um (\S+)um (\S+)um (.*)$", out, re.M)
    assert marks, out
    assert {m[4] for m in marks} == {"All taps must be contacted (licon.16)"}
    got = sorted(tuple(nm(float(v)) for v in m[:4]) for m in marks)
    gates = sorted(b for lay_, b, _r in cell.layout_nm()["shapes"] if lay_ == var.VARACTOR)
    assert got == gates


def test_magic_licon16_marks_a_bare_varactor_and_not_a_bare_tap(tmp_path):
    """The kit's Magic form of licon.16 marks a varactor gate beside a
    contacted tap, and leaves a tap with no contact at all unmarked: it is not
    the rule that the taps check stands in for."""
    out = _magic(tmp_path, "drc off\nscalegrid 1 2\nsnap internal\nload t -silent\n"
                           "box values 0um 0um 6um 4um\npaint nwell\n"
                           "box values 0.5um 0.5um 2um 1.5um\npaint nsubdiff\n"          # bare tap
                           "box values 3um 0.5um 5.5um 1.5um\npaint nsubdiff\n"
                           "box values 4.16um 0.3um 4.34um 1.7um\npaint poly\n"
                           "box values 4.16um 0.5um 4.34um 1.5um\npaint varactor\n"
                           "box values 3.5um 0.62um 3.67um 1.38um\npaint nsubdiffcont\n"
                           "box values 4.83um 0.62um 5um 1.38um\npaint nsubdiffcont\n"
                           "drc style drc(full)\ndrc on\nselect top cell\ndrc check\ndrc catchup\n"
                           "foreach {why boxes} [drc listall why] { puts \"MARK [llength $boxes] $why\" }\n")
    marks = dict((why, int(n)) for n, why in re.findall(r"^MARK (\d+) (.*)$", out, re.M))
    assert marks.get("All taps must be contacted (licon.16)") == 1, out


def test_taps_check_passes_the_cell_and_fails_a_tap_with_no_contact(built, tmp_path):
    cell, tmp = built
    got = taps.check(tmp / "gds" / f"{cell.name}.gds")
    assert got.taps == 3 and got.uncontacted == []  # the ring and the two rows
    layout = db.Layout()
    layout.read(str(tmp / "gds" / f"{cell.name}.gds"))
    top = layout.top_cells()[0]
    top.flatten(True)
    cont = layout.find_layer(*taps.gds_layer("CONT"))
    tap = layout.find_layer(*taps.gds_layer("TAP"))
    rows = db.Region(top.shapes(tap)).merged()
    row = sorted(rows.each(), key=lambda p: p.area())[0]  # a varactor row (the ring is larger)
    keep = db.Region(top.shapes(cont)).not_interacting(db.Region(row))
    top.shapes(cont).clear()
    top.shapes(cont).insert(keep)
    bad = tmp_path / "no_contact.gds"
    layout.write(str(bad))
    got = taps.check(bad)
    assert len(got.uncontacted) == 1
    assert taps.main([str(bad)]) == 1


def test_taps_check_passes_every_varactor_cell_of_the_library(tmp_path):
    """The stand-in for Magic's licon.16 (pending row
    primitives:drc:varactor_*/licon.16): every varactor cell of
    designs/primitives/cells.toml, built from source here as `make primitives`
    builds it, has a licon in every merged tap."""
    cells = [c for c in load(ROOT / "designs" / "primitives" / "cells.toml") if isinstance(c, VaractorPair)]
    assert cells, "no varactor cell in designs/primitives/cells.toml"
    for cell in cells:
        build_cell(cell, tmp_path)
        got = taps.check(tmp_path / "gds" / f"{cell.name}.gds")
        assert got.taps == 3, cell.name  # the ring and the two rows
        assert got.uncontacted == [], (cell.name, got.uncontacted)


def test_taps_check_refuses_what_is_not_gds(tmp_path):
    path = tmp_path / "x.gds"
    path.write_text("not a gds\n")
    with pytest.raises(taps.TapCheckError, match="not a GDSII"):
        taps.check(path)
    with pytest.raises(taps.TapCheckError, match="no such"):
        taps.check(tmp_path / "none.gds")


# ---------------------------------------------------------------- the model's least Q over the legal sizes

def corner_header(corner):
    """The kit's models at a corner of signoff/primitives.limits.toml, as
    signoff's header includes them (process, res and cap corners, temperature)."""
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    c = next(c for c in limits["corner"] if c["name"] == corner)
    res = {"high": "high", "low": "low"}.get(c.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(c.get("cap"), "nom")
    rc = {"nom": "typical"}
    base = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined"
    p = c["process"]
    files = [f"continuous/parameters_fet_{p}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{p}.spice", f"corners/{p}/specialized_cells.spice",
             f"rescap/res_{rc.get(res, res)}__cap_{rc.get(cap, cap)}.spice",
             f"rescap/res_{rc.get(res, res)}__cap_{rc.get(cap, cap)}__lin.spice"]
    lines = [f"* {corner}"] + [f".param {k}=1" if k != "MC_MM_SWITCH" and k != "MC_PR_SWITCH" else f".param {k}=0"
                               for k in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor",
                                         "mismatch_factor")]
    for f in files:
        assert (base / f).is_file(), f"the kit's file is missing: {base / f}"
        lines.append(f".include {base / f}")
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n", c["vdd"]


SCAN_W = (1, 1.5, 2, 3, 5, 10, 20)
SCAN_L = (0.18, 0.25, 0.35, 0.5, 1, 2)


def scan_q_min(tmp_path, corner):
    """{(w, l): least Q over VTUNE 0 to 1.8 V in 0.1 V steps} of one kit
    device, gate at 0.9 V, tap and substrate at VTUNE, at 2.44 GHz."""
    head, _vdd = corner_header(corner)
    lines = [f"* q scan {corner}", head]
    sizes = [(w, l) for w in SCAN_W for l in SCAN_L]
    for k, (w, l) in enumerate(sizes):
        lines.append(f"X{k} g{k} vt vt {MODEL} w={w} l={l}\nVG{k} g{k} 0 dc 0.9 ac 1")
    lines += ["VT vt 0 dc 0", ".control", "set num_threads=1", "let v = 0", "let i = 0", "while i < 19",
              "alter vt dc = $&v", "ac lin 1 2.44e9 2.44e9"]
    for k in range(len(sizes)):
        lines.append(f"let yr = real(-i(vg{k}))\nlet yi = imag(-i(vg{k}))\necho qscan {k} $&v $&yr $&yi")
    lines += ["let i = i + 1", "let v = i * 0.1", "end", ".endc", ".end"]
    deck = tmp_path / f"qscan_{corner}.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = run_ngspice(deck)
    q = {}
    for k, _v, yr, yi in re.findall(r"^qscan (\d+) (\S+) (\S+) (\S+)$", out, re.M):
        z = 1 / complex(float(yr), float(yi))
        q.setdefault(sizes[int(k)], []).append(-z.imag / z.real)
    assert all(len(v) == 19 for v in q.values()) and len(q) == len(sizes), out[-2000:]
    return {s: min(v) for s, v in q.items()}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_model_q_min_peaks_at_the_least_gate(tmp_path, corner):
    """The record of q_min's three sizings: by the kit's model one device
    alone reaches its highest least Q at the least gate the rules allow, and
    that is under 40 at every corner (14.8 at tt, 11.7 at ss, 20.4 at ff)."""
    q = scan_q_min(tmp_path, corner)
    r = var_rules()
    least = (r["var_width_um"], r["var_length_um"])
    best = max(q, key=q.get)
    assert best == least, (corner, best, q[best], q[least])
    assert q[least] < 40
