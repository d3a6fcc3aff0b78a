"""chitank.primitives.pair: refusals (the transistor's rules through Mos, the
pair's own), the units' order, the fingers per side, the dummies, the crossed
gates in what Magic extracts, and Magic's full DRC on built pairs."""
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from chitank.build import build_cell, run_magic
from chitank.cells import CellsError, load
from chitank.primitives import ParameterError
from chitank.primitives.mos import TYPES, Mos, model_bins, mos_rules
from chitank.primitives.pair import Pair, pair_rules, unit_sides

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GRID_NM = 5
STEP_UM = 0.005
CONFIGS = [("nfet", 5, 0.15, 4, 1), ("pfet", 5, 0.15, 6, 2), ("nfet_lvt", 1, 0.15, 2, 0),
           ("pfet_lvt", 0.42, 0.35, 8, 1), ("nfet", 2, 0.5, 12, 3)]
GOOD = {"type": "nfet", "w": 5, "l": 0.15, "nf": 4, "dummies": 1, "pattern": "ABBA"}


def nm(x_um):
    return round(x_um * 1000)


def shapes(pair, layer=None, role=None):
    return [b for lay, b, rl in pair.shapes_nm()
            if (layer is None or lay == layer) and (role is None or re.search(role, rl))]


def region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r.merged()


# ---------------------------------------------------------------- refusals (through Mos)

def _l_min(kind):
    r = mos_rules()
    return r["pfetlvt_length_um"] if kind == "pfet_lvt" else r["poly_width_um"]


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_length_just_past_the_rule(kind):
    l_min = _l_min(kind)
    assert Pair(kind, 1, l_min, 2).l_um == l_min
    assert Pair(kind, 1, None, 2).l_um == l_min  # the default
    rule = r"poly\.1b" if kind == "pfet_lvt" else r"poly\.1a"
    with pytest.raises(ParameterError, match=rule):
        Pair(kind, 1, round(l_min - STEP_UM, 3), 2)


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_width_just_past_the_rule(kind):
    w_min = mos_rules()["fet_width_um"]
    Pair(kind, w_min, None, 2)
    with pytest.raises(ParameterError, match=r"diff/tap\.2"):
        Pair(kind, round(w_min - STEP_UM, 3), None, 2)


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_size_just_past_the_bins(kind):
    bins = model_bins(Mos(kind, 1).model)
    l_max, w_max = max(b[1] for b in bins), max(b[3] for b in bins)
    Pair(kind, 1, l_max, 2)
    Pair(kind, w_max, None, 2)
    with pytest.raises(ParameterError, match="no bin"):
        Pair(kind, 1, round(l_max + STEP_UM, 3), 2)
    with pytest.raises(ParameterError, match="no bin"):
        Pair(kind, round(w_max + STEP_UM, 3), None, 2)


def test_off_grid():
    with pytest.raises(ParameterError, match="grid"):
        Pair("nfet", 5.0025, 0.15, 4)
    with pytest.raises(ParameterError, match="grid"):
        Pair("nfet", 5, 0.1525, 4)


@pytest.mark.parametrize("kind", ["nokit", "nmos", "nfet_hvt", None, 1])
def test_unknown_type(kind):
    with pytest.raises(ParameterError, match="type"):
        Pair(kind, 5, 0.15, 4)


def test_nf_below_one_and_odd():
    Pair("nfet", 5, 0.15, 2)
    with pytest.raises(ParameterError, match="nf = 0 is below 1"):
        Pair("nfet", 5, 0.15, 0)
    for nf in (1, 3):
        with pytest.raises(ParameterError, match=f"nf = {nf} is odd"):
            Pair("nfet", 5, 0.15, nf)


def test_dummies_below_zero():
    Pair("nfet", 5, 0.15, 2, 0)
    with pytest.raises(ParameterError, match="dummies = -1 is below 0"):
        Pair("nfet", 5, 0.15, 2, -1)


@pytest.mark.parametrize("field, bad", [
    ("w", "5"), ("w", True), ("w", float("nan")), ("l", "0.15"), ("l", float("inf")),
    ("nf", 4.0), ("nf", "4"), ("nf", True), ("dummies", None), ("dummies", 1.5),
    ("pattern", "common_centroid"), ("pattern", "abba"), ("pattern", None), ("pattern", 1)])
def test_garbled_parameter(field, bad):
    params = dict(GOOD)
    params[field] = bad
    with pytest.raises(ParameterError):
        Pair(**params)


def test_unknown_pattern_says_which_are_drawn():
    with pytest.raises(ParameterError, match="only ABBA"):
        Pair("nfet", 5, 0.15, 4, 1, "common_centroid")
    with pytest.raises(ParameterError, match="only ABBA"):
        unit_sides(4, "ABAB")


def test_cells_file_of_another_kit():
    """A cells file that names the made-up kit nokit is refused before any pair is made."""
    path = CASES / "cells_pair_nokit.toml"
    assert path.read_text().startswith("# bad cells file: ")
    with pytest.raises(CellsError, match="nokit"):
        load(path)


def test_cells_file_with_a_refused_pair():
    path = CASES / "cells_pair_odd_nf.toml"
    assert path.read_text().startswith("# bad cells file: ")
    with pytest.raises(CellsError, match="nf = 5 is odd"):
        load(path)


# ---------------------------------------------------------------- units, fingers, dummies

def test_abba_order():
    assert unit_sides(8) == list("ABBAABBA")
    assert unit_sides(6) == list("ABBAAB")
    assert Pair("nfet", 5, 0.15, 4).gate_sides() == ["dummy"] + list("AABBBBAA") + ["dummy"]


@pytest.mark.parametrize("nf", [4, 8, 12, 56])
def test_centroids_coincide_for_whole_groups(nf):
    assert Pair("nfet", 5, 0.15, nf).centroid_offset_um() == pytest.approx(0, abs=1e-9)


def test_centroid_offset_when_nf_is_2_mod_4():
    p = Pair("nfet", 5, 0.15, 6)
    pitch_nm = p.row.gate_x_nm()[1] - p.row.gate_x_nm()[0]
    assert p.centroid_offset_um() == pytest.approx(-2 * pitch_nm / 1000 / 3)


def _gates(pair):
    """(x0, role) of every gate (channel) box, left to right."""
    ch = pair.row.channel
    return sorted((b[0], rl) for lay, b, rl in pair.shapes_nm() if lay == ch)


@pytest.mark.parametrize("cfg", CONFIGS)
def test_fingers_per_side_and_dummies_at_both_ends(cfg):
    pair = Pair(*cfg)
    gates = _gates(pair)
    d = pair.dummies
    assert len(gates) == 2 * pair.nf + 2 * d
    assert [rl for _x, rl in gates[:d]] == ["dummy gate"] * d
    assert [rl for _x, rl in gates[len(gates) - d:]] == ["dummy gate"] * d
    assert all(rl == "gate" for _x, rl in gates[d:len(gates) - d])
    # each unit's bar holds two gates; a side has nf / 2 bars, so nf fingers
    bars = Counter(re.search(r"side (\w)", rl).group(1) for _l, _b, rl in pair.shapes_nm() if rl.endswith("gate bar"))
    assert bars == {"A": pair.nf // 2, "B": pair.nf // 2}
    for _l, bar, rl in [s for s in pair.shapes_nm() if s[2].endswith("gate bar")]:
        held = [x for x, r in gates if r == "gate" and bar[0] <= x and x + nm(pair.l_um) <= bar[2]]
        assert len(held) == 2, rl
    # the row's end columns are sources, so every dummy is shorted
    nets = [net for net, _b in pair.row.columns_nm()]
    assert nets[:d + 1] == ["S"] * (d + 1) and nets[len(nets) - d - 1:] == ["S"] * (d + 1)


@pytest.mark.parametrize("cfg", CONFIGS)
def test_on_grid(cfg):
    pair = Pair(*cfg)
    for _layer, b, _role in pair.shapes_nm():
        assert all(v % GRID_NM == 0 for v in b) and b[2] > b[0] and b[3] > b[1]
    for _layer, *b in pair.ring().boxes():
        assert all(nm(v) % GRID_NM == 0 for v in b)


@pytest.mark.parametrize("cfg", CONFIGS)
def test_spacings_and_widths(cfg):
    pair = Pair(*cfg)
    r = pair_rules()
    for layer, width, space in (("metal1", "met1_width_um", "met1_space_um"),
                                ("metal2", "met2_width_um", "met2_space_um"),
                                ("locali", "li_width_um", "li_space_um")):
        reg = region(shapes(pair, layer))
        assert reg.width_check(nm(r[width])).is_empty(), layer
        assert reg.space_check(nm(r[space])).is_empty(), layer
    poly = region(shapes(pair, "poly") + shapes(pair, pair.row.channel))
    assert poly.space_check(nm(r["poly_space_um"])).is_empty()
    assert poly.width_check(nm(r["poly_width_um"])).is_empty()
    # every via1 inside its metal1 and metal2, with via.5a - via.4a along the line and met2.5 - met2.4 along the bus
    m1, m2 = region(shapes(pair, "metal1")), region(shapes(pair, "metal2"))
    e1, e2 = nm(r["via1_m1_enc_um"]), nm(r["via1_m2_enc_um"])
    for v in shapes(pair, "via1"):
        assert (db.Region(db.Box(*v)).sized(0, e1) - m1).is_empty()
        assert (db.Region(db.Box(*v)).sized(e2, 0) - m2).is_empty()


@pytest.mark.parametrize("cfg", CONFIGS)
def test_two_buses_and_three_metal1_nets_per_side(cfg):
    """Metal2 is the two buses alone; every metal1 line above the row ends on
    one of them with a via1: side A's drain lines and side B's gate lines on
    OUTP, the others on OUTN."""
    pair = Pair(*cfg)
    ports = pair.port_boxes_nm()
    assert region(shapes(pair, "metal2")).count() == 2
    for rl_net, bus in (("OUTP", ports["OUTP"][1]), ("OUTN", ports["OUTN"][1])):
        vias = [b for _l, b, rl in pair.shapes_nm() if _l == "via1" and rl.endswith(f"{rl_net} via1")]
        assert len(vias) == pair.nf  # nf / 2 drain lines and nf / 2 gate lines
        assert all(bus[0] <= v[0] and v[2] <= bus[2] and bus[1] <= v[1] and v[3] <= bus[3] for v in vias)
    lines = [rl for _l, _b, rl in pair.shapes_nm() if rl.endswith("via1")]
    assert Counter(re.search(r"side (\w) (\w+) line (\w+)", rl).groups() for rl in lines) == {
        ("A", "drain", "OUTP"): pair.nf // 2, ("B", "gate", "OUTP"): pair.nf // 2,
        ("B", "drain", "OUTN"): pair.nf // 2, ("A", "gate", "OUTN"): pair.nf // 2}


@pytest.mark.parametrize("cfg", CONFIGS)
def test_ring_round_it(cfg):
    pair = Pair(*cfg)
    r = mos_rules()
    ring = pair.ring()
    assert ring.kind == ("p" if pair.type.startswith("nfet") else "n")
    assert ring.ports == ["B"] and not ring.gap
    inner = db.Box(*(nm(v) for v in ring.inner_box_um()))
    everything = region([b for _l, b, _r in pair.shapes_nm()])
    assert (everything.sized(nm(r["diff_space_um"])) - db.Region(inner)).is_empty()


# ---------------------------------------------------------------- outputs

def test_schematic():
    pair = Pair("pfet", 5, 0.15, 56, 1)
    text = pair.schematic()
    assert f".subckt {pair.name} OUTP OUTN S B\n" in text
    assert "XMA OUTP OUTN S B sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=56\n" in text
    assert "XMB OUTN OUTP S B sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=56\n" in text
    assert "XMD S S S B sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=2\n" in text
    assert "XMD" not in Pair("nfet", 5, 0.15, 4, 0).schematic()
    assert pair.name == "pair_pfet_w5_l0p15_nf56_d1_abba"


def test_tcl_ports_in_order():
    lines = Pair("nfet", 5, 0.15, 4).draw().text().splitlines()
    order = []
    for i, ln in enumerate(lines):
        m = re.match(r"port make (\d+)", ln)
        if m:
            order.append((int(m.group(1)), lines[i - 1].split()[1], lines[i - 1].split()[-1]))
    assert sorted(order) == [(1, "OUTP", "metal2"), (2, "OUTN", "metal2"), (3, "S", "metal1"), (4, "B", "metal1")]


def test_test_cells_in_cells_toml():
    cells = [c for c in load(ROOT / "designs" / "primitives" / "cells.toml") if isinstance(c, Pair)]
    assert sorted(c.type for c in cells) == ["nfet_lvt", "pfet_lvt"]
    assert all(c.nf % 4 == 0 and c.dummies >= 1 and c.pattern == "ABBA" for c in cells)


# ---------------------------------------------------------------- built and extracted by Magic

def _magic(tmp_path, cell, script):
    tcl = tmp_path / "mag" / "run.tcl"
    tcl.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\n{script}quit -noprompt\n")
    return run_magic(tcl, tmp_path / "mag")


@pytest.fixture(scope="module", params=[("nfet", 5, 0.15, 4, 1), ("pfet", 2, 0.15, 6, 2)],
                ids=["nfet_nf4", "pfet_nf6"])
def built(request, tmp_path_factory):
    cell = Pair(*request.param)
    tmp = tmp_path_factory.mktemp(cell.name)
    build_cell(cell, tmp)
    return cell, tmp


def test_magic_extracts_crossed_gates(built):
    """In Magic's netlist each side's gate is on the other side's drain net:
    nf fingers with drain (or source) OUTP and gate OUTN, nf with OUTN and
    gate OUTP, the rest on S, all W by L of the kit's model, body B."""
    cell, tmp = built
    _magic(tmp, cell, "extract all\next2spice lvs\next2spice\n")
    text = (tmp / "mag" / f"{cell.name}.spice").read_text()
    assert f".subckt {cell.name} OUTP OUTN S B" in text
    devs = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert {d[5] for d in devs} == {cell.model}
    assert all(d[4] == "B" and f"w={cell.w_um:g}" in d and f"l={cell.l_um:g}" in d for d in devs)
    kinds = Counter((tuple(sorted((d[1], d[3]))), d[2]) for d in devs)
    assert kinds == {(("OUTP", "S"), "OUTN"): cell.nf, (("OUTN", "S"), "OUTP"): cell.nf,
                     (("S", "S"), "S"): 2 * cell.dummies}


def test_magic_full_drc_is_clean(built):
    cell, tmp = built
    out = _magic(tmp, cell, "drc style drc(full)\ndrc on\ndrc check\ndrc catchup\n"
                            "puts \"DRC COUNT [drc list count total]\"\n")
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, out
