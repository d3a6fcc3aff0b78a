"""chitank.primitives.mirror: refusals (the transistor's rules through Mos, the
mirror's own, the latch-up rule), the common centroid, the units and dummies,
the buses, what Magic extracts from a built mirror, and Magic's full DRC on
built mirrors (the library's test cell among them)."""
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from chitank import stack
from chitank.build import build_cell, run_magic
from chitank.cells import CellsError, load
from chitank.primitives import ParameterError
from chitank.primitives import mirror as mirror_mod
from chitank.primitives.mirror import Mirror, latchup_reach, unit_roles
from chitank.primitives.mos import TYPES, Mos, model_bins, mos_rules
from chitank.primitives.pair import Pair, pair_rules

ROOT = Path(__file__).resolve().parent.parent
GRID_NM = 5
STEP_UM = 0.005
CONFIGS = [("nfet", 4, 2, 0.5, 2, 1), ("pfet", 2, 3, 0.5, 4, 2), ("nfet_lvt", 6, 1, 0.15, 2, 0),
           ("pfet_lvt", 4, 0.42, 0.35, 6, 1), ("pfet", 8, 5, 1.5, 2, 1)]
GOOD = {"type": "pfet", "ratio": 4, "w": 5, "l": 0.5, "nf": 2, "dummies": 1}


def nm(x_um):
    return round(x_um * 1000)


def shapes(m, layer=None, role=None):
    return [b for lay, b, rl in m.shapes_nm()
            if (layer is None or lay == layer) and (role is None or re.search(role, rl))]


def region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r.merged()


def library_mirror():
    cells = [c for c in load(ROOT / "designs" / "primitives" / "cells.toml") if isinstance(c, Mirror)]
    assert len(cells) == 1, [c.name for c in cells]
    return cells[0]


# ---------------------------------------------------------------- refusals (through Mos)

def _l_min(kind):
    r = mos_rules()
    return r["pfetlvt_length_um"] if kind == "pfet_lvt" else r["poly_width_um"]


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_length_just_past_the_rule(kind):
    l_min = _l_min(kind)
    assert Mirror(kind, 4, 1, l_min, 2).l_um == l_min
    assert Mirror(kind, 4, 1, None, 2).l_um == l_min  # the default
    rule = r"poly\.1b" if kind == "pfet_lvt" else r"poly\.1a"
    with pytest.raises(ParameterError, match=rule):
        Mirror(kind, 4, 1, round(l_min - STEP_UM, 3), 2)


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_width_just_past_the_rule(kind):
    w_min = mos_rules()["fet_width_um"]
    Mirror(kind, 4, w_min, None, 2)
    with pytest.raises(ParameterError, match=r"diff/tap\.2"):
        Mirror(kind, 4, round(w_min - STEP_UM, 3), None, 2)


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_length_just_past_the_bins(kind):
    bins = model_bins(Mos(kind, 1).model)
    l_max = max(b[1] for b in bins)
    Mirror(kind, 4, 1, l_max, 2)
    with pytest.raises(ParameterError, match="no bin"):
        Mirror(kind, 4, 1, round(l_max + STEP_UM, 3), 2)


def test_off_grid():
    with pytest.raises(ParameterError, match="grid"):
        Mirror("pfet", 4, 5.0025, 0.5, 2)
    with pytest.raises(ParameterError, match="grid"):
        Mirror("pfet", 4, 5, 0.5025, 2)


@pytest.mark.parametrize("kind", ["nokit", "pmos", "pfet_hvt", None, 1])
def test_unknown_type(kind):
    with pytest.raises(ParameterError, match="type"):
        Mirror(kind, 4, 5, 0.5, 2)


def test_ratio_below_one_and_odd():
    Mirror("pfet", 2, 5, 0.5, 2)
    with pytest.raises(ParameterError, match="ratio = 0 is below 1"):
        Mirror("pfet", 0, 5, 0.5, 2)
    for ratio in (1, 3, 5):
        with pytest.raises(ParameterError, match=f"ratio = {ratio} is odd"):
            Mirror("pfet", ratio, 5, 0.5, 2)
    with pytest.raises(ParameterError, match="ratio = 3 is odd"):
        unit_roles(3)


def test_nf_below_one_and_odd():
    Mirror("pfet", 4, 5, 0.5, 2)
    with pytest.raises(ParameterError, match="nf = 0 is below 1"):
        Mirror("pfet", 4, 5, 0.5, 0)
    for nf in (1, 3, 7):
        with pytest.raises(ParameterError, match=f"nf = {nf} is odd"):
            Mirror("pfet", 4, 5, 0.5, nf)


def test_dummies_below_zero():
    Mirror("pfet", 4, 5, 0.5, 2, 0)
    with pytest.raises(ParameterError, match="dummies = -1 is below 0"):
        Mirror("pfet", 4, 5, 0.5, 2, -1)


@pytest.mark.parametrize("field, bad", [
    ("ratio", 4.0), ("ratio", "4"), ("ratio", True), ("ratio", None), ("ratio", "1:4"),
    ("w", "5"), ("w", True), ("w", float("nan")), ("l", "0.5"), ("l", float("inf")),
    ("nf", 2.0), ("nf", "2"), ("nf", True), ("dummies", None), ("dummies", 1.5)])
def test_garbled_parameter(field, bad):
    params = dict(GOOD)
    params[field] = bad
    with pytest.raises(ParameterError):
        Mirror(**params)


def _cells_file(tmp_path, kit, body):
    path = tmp_path / "cells.toml"
    path.write_text(f'# bad cells file: written by tests/test_mirror.py\nkit = "{kit}"\n\n[[cell]]\n{body}')
    return path


def test_cells_file_of_another_kit(tmp_path):
    """A cells file that names the made-up kit nokit is refused before any mirror is made."""
    path = _cells_file(tmp_path, "nokit", 'primitive = "mirror"\ntype = "pfet"\nratio = 4\nw = 5\nl = 0.5\nnf = 2\n')
    with pytest.raises(CellsError, match="nokit"):
        load(path)


@pytest.mark.parametrize("body, words", [
    ('primitive = "mirror"\ntype = "pfet"\nratio = 3\nw = 5\nl = 0.5\nnf = 2\n', "ratio = 3 is odd"),
    ('primitive = "mirror"\ntype = "pfet"\nratio = 4\nw = 5\nl = 0.5\nnf = 5\n', "nf = 5 is odd"),
    ('primitive = "mirror"\ntype = "pfet"\nw = 5\nl = 0.5\nnf = 2\n', r"missing key\(s\) \['ratio'\]"),
    ('primitive = "mirror"\ntype = "pfet"\nratio = 4\nw = 5\nl = 0.5\nnf = 2\npattern = "ABBA"\n', "unknown key"),
])
def test_cells_file_with_a_refused_mirror(tmp_path, body, words):
    with pytest.raises(CellsError, match=words):
        load(_cells_file(tmp_path, "sky130", body))


# ---------------------------------------------------------------- the latch-up rule

def test_latchup_reach_read_from_the_kit():
    """The reach that the kit's drc style grows the taps by agrees with the
    figure in its rule's message, within 1%; LU.3 for pdiff, LU.2 for ndiff."""
    from chitank import tech
    text = tech.magic_tech_path().read_text(errors="replace")
    for kind, rule in (("n", "LU.3"), ("p", "LU.2")):
        reach_um, name = latchup_reach(kind)
        assert name == rule
        m = re.search(r"<\s*([\d.]+)um \(" + re.escape(rule) + r"\)", text)
        assert m, rule
        assert reach_um == pytest.approx(float(m.group(1)), rel=0.01)


def _w_limit(kind, ratio, l_um, nf):
    with pytest.raises(ParameterError, match=r"LU\.\d") as e:
        Mirror(kind, ratio, 40, l_um, nf)
    return float(re.search(r"takes w up to ([\d.]+) um", str(e.value)).group(1))


@pytest.mark.parametrize("kind, rule", [("pfet", r"LU\.3"), ("nfet", r"LU\.2")])
def test_width_just_past_the_latchup_rule(kind, rule):
    """A long row: W at the limit that the refusal names is taken, 5 nm more refused."""
    w_max = _w_limit(kind, 4, 1.5, 4)
    Mirror(kind, 4, w_max, 1.5, 4)
    with pytest.raises(ParameterError, match=rule):
        Mirror(kind, 4, round(w_max + STEP_UM, 3), 1.5, 4)


def test_short_row_is_reached_from_the_ring_sides():
    """A row shorter than twice the reach is reached from the left and right taps."""
    m = Mirror("pfet", 2, 40, 1.5, 2)
    assert m.row.row_nm()[2] < 2 * nm(latchup_reach("n")[0])


class _Unchecked(Mirror):
    """The mirror without its latch-up refusal, to hand Magic a row past the rule."""

    def check_latchup(self):
        return None


def _magic_drc_why(cell, tmp):
    build_cell(cell, tmp)
    tcl = tmp / "mag" / "why.tcl"
    tcl.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\ndrc style drc(full)\ndrc on\n"
                   "drc check\ndrc catchup\nputs \"DRC COUNT [drc list count total]\"\n"
                   "foreach {w b} [drc listall why] { puts \"WHY $w\" }\nquit -noprompt\n")
    out = run_magic(tcl, tmp / "mag")
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    return int(m.group(1)), re.findall(r"^WHY (.*)$", out, re.M)


def test_latchup_limit_is_magics(tmp_path):
    """Magic's full DRC: clean at the W that the refusal names, LU.3 at 10 nm more."""
    w_max = _w_limit("pfet", 4, 1.5, 4)
    count, why = _magic_drc_why(Mirror("pfet", 4, w_max, 1.5, 4), tmp_path / "at")
    assert count == 0, why
    count, why = _magic_drc_why(_Unchecked("pfet", 4, round(w_max + 2 * STEP_UM, 3), 1.5, 4), tmp_path / "past")
    assert count > 0 and all("(LU.3)" in w for w in why), why


@pytest.mark.xfail(strict=True, reason=(
    "chitank.primitives.mos and chitank.primitives.pair take any W that the model's bins hold: a "
    "pfet pair of 40 um fingers (Pair('pfet', 40, 0.15, 56)) is built, and Magic's full DRC marks 47 "
    "LU.3 errors on it (a one-off run while this test was written); the latch-up refusal is the mirror's alone"))
@pytest.mark.parametrize("make", [lambda: Pair("pfet", 40, 0.15, 56), lambda: Mos("pfet", 40, 0.15, 112)],
                         ids=["pair", "mos"])
def test_pair_and_mos_refuse_a_row_past_the_latchup_rule(make):
    with pytest.raises(ParameterError, match=r"LU\.3"):
        make()


# ---------------------------------------------------------------- units, centroid, dummies

def test_unit_order():
    assert unit_roles(4) == list("OODOO")
    assert unit_roles(2) == list("ODO")
    assert unit_roles(6) == list("OOODOOO")
    assert Mirror("pfet", 4, 5, 0.5, 2).gate_roles() == ["dummy"] + list("OOOODDOOOO") + ["dummy"]


def _gates_by_role(m):
    """{"D": [x centre nm], "O": [...]} of every real gate, from the drawn
    channel boxes and the unit bar that holds each (roles 'unit J role R')."""
    ch = m.row.channel
    gates = [b for lay, b, rl in m.shapes_nm() if lay == ch and rl == "gate"]
    bars = [(b, re.search(r"role (\w)", rl).group(1)) for _l, b, rl in m.shapes_nm() if rl.endswith("gate bar")]
    out = {"D": [], "O": []}
    for g in gates:
        held = [role for b, role in bars if b[0] <= g[0] and g[2] <= b[2]]
        assert len(held) == 1, g
        out[held[0]].append((g[0] + g[2]) / 2)
    return out


@pytest.mark.parametrize("ratio, nf", [(2, 2), (4, 2), (4, 6), (6, 4), (8, 2), (4, 48)])
def test_diode_and_outputs_share_their_centroid(ratio, nf):
    """From the drawn gates: the diode's mean gate x equals the outputs', and
    the outputs hold ratio times the diode's fingers."""
    m = Mirror("pfet", ratio, 5, 0.5, nf)
    g = _gates_by_role(m)
    assert len(g["D"]) == nf and len(g["O"]) == ratio * nf
    assert sum(g["D"]) / len(g["D"]) == pytest.approx(sum(g["O"]) / len(g["O"]), abs=1e-6)
    assert m.centroid_offset_um() == pytest.approx(0, abs=1e-9)
    assert m.drawn_ratio() == ratio


def test_library_cell_is_a_common_centroid():
    m = library_mirror()
    g = _gates_by_role(m)
    assert sum(g["D"]) / len(g["D"]) == pytest.approx(sum(g["O"]) / len(g["O"]), abs=1e-6)
    assert (m.type, m.ratio, m.dummies) == ("pfet", 4, 1) and m.l_um >= 0.5


def _gates(m):
    ch = m.row.channel
    return sorted((b[0], rl) for lay, b, rl in m.shapes_nm() if lay == ch)


@pytest.mark.parametrize("cfg", CONFIGS)
def test_fingers_per_unit_and_dummies_at_both_ends(cfg):
    m = Mirror(*cfg)
    gates = _gates(m)
    d = m.dummies
    assert len(gates) == (m.ratio + 1) * m.nf + 2 * d
    assert [rl for _x, rl in gates[:d]] == ["dummy gate"] * d
    assert [rl for _x, rl in gates[len(gates) - d:]] == ["dummy gate"] * d
    assert all(rl == "gate" for _x, rl in gates[d:len(gates) - d])
    bars = Counter(re.search(r"role (\w)", rl).group(1) for _l, _b, rl in m.shapes_nm() if rl.endswith("gate bar"))
    assert bars == {"D": 1, "O": m.ratio}
    # the row's end columns are sources, so every dummy is shorted
    nets = [net for net, _b in m.row.columns_nm()]
    assert nets[:d + 1] == ["S"] * (d + 1) and nets[len(nets) - d - 1:] == ["S"] * (d + 1)


@pytest.mark.parametrize("cfg", CONFIGS)
def test_on_grid(cfg):
    m = Mirror(*cfg)
    for _layer, b, _role in m.shapes_nm():
        assert all(v % GRID_NM == 0 for v in b) and b[2] > b[0] and b[3] > b[1]
    for _layer, *b in m.ring().boxes():
        assert all(nm(v) % GRID_NM == 0 for v in b)


@pytest.mark.parametrize("cfg", CONFIGS)
def test_spacings_and_widths(cfg):
    m = Mirror(*cfg)
    r = pair_rules()
    for layer, width, space in (("metal1", "met1_width_um", "met1_space_um"),
                                ("metal2", "met2_width_um", "met2_space_um"),
                                ("locali", "li_width_um", "li_space_um")):
        reg = region(shapes(m, layer))
        assert reg.width_check(nm(r[width])).is_empty(), layer
        assert reg.space_check(nm(r[space])).is_empty(), layer
    poly = region(shapes(m, "poly") + shapes(m, m.row.channel))
    assert poly.space_check(nm(r["poly_space_um"])).is_empty()
    assert poly.width_check(nm(r["poly_width_um"])).is_empty()
    m1, m2 = region(shapes(m, "metal1")), region(shapes(m, "metal2"))
    e1, e2 = nm(r["via1_m1_enc_um"]), nm(r["via1_m2_enc_um"])
    for v in shapes(m, "via1"):
        assert (db.Region(db.Box(*v)).sized(0, e1) - m1).is_empty()
        assert (db.Region(db.Box(*v)).sized(e2, 0) - m2).is_empty()


@pytest.mark.parametrize("cfg", CONFIGS)
def test_two_buses_and_their_lines(cfg):
    """Metal2 is the two buses and the S plate over the row: every unit's
    gate line and the diode's drain lines end on IN, the outputs' drain lines
    on OUT, and only S columns have a via1 to the plate."""
    m = Mirror(*cfg)
    ports = m.port_boxes_nm()
    assert region(shapes(m, "metal2")).count() == 3
    plate = db.Region(db.Box(*ports["S"][1]))
    assert (plate & db.Region(db.Box(*ports["IN"][1]))).is_empty()
    assert (plate & db.Region(db.Box(*ports["OUT"][1]))).is_empty()
    want = {"IN": (m.ratio + 1) + m.nf // 2, "OUT": m.ratio * m.nf // 2}
    for net, bus in (("IN", ports["IN"][1]), ("OUT", ports["OUT"][1])):
        vias = [b for _l, b, rl in m.shapes_nm() if _l == "via1" and rl.endswith(f"{net} via1")]
        assert len(vias) == want[net]
        assert all(bus[0] <= v[0] and v[2] <= bus[2] and bus[1] <= v[1] and v[3] <= bus[3] for v in vias)
    lines = [rl for _l, _b, rl in m.shapes_nm() if rl.endswith("via1") and rl != "S plate via1"]
    assert Counter(re.search(r"role (\w) (\w+) line (\w+)", rl).groups() for rl in lines) == {
        ("D", "gate", "IN"): 1, ("O", "gate", "IN"): m.ratio,
        ("D", "drain", "IN"): m.nf // 2, ("O", "drain", "OUT"): m.ratio * m.nf // 2}


@pytest.mark.parametrize("cfg", CONFIGS)
def test_ring_round_it(cfg):
    m = Mirror(*cfg)
    r = mos_rules()
    ring = m.ring()
    assert ring.kind == ("p" if m.type.startswith("nfet") else "n")
    assert ring.ports == ["B"] and not ring.gap
    inner = db.Box(*(nm(v) for v in ring.inner_box_um()))
    everything = region([b for _l, b, _r in m.shapes_nm()])
    assert (everything.sized(nm(r["diff_space_um"])) - db.Region(inner)).is_empty()


def test_s_plate_drop_along_the_library_mirror_is_below_1_mv():
    """The drop along S from its middle to an end, with half the output
    current drawn evenly along that half (I R / 2), at most 1 mV (about 1% of
    the ratio at the cell's gm/Id), counting the metal2 plate alone (the
    metal1 bus below the row in parallel is left out). The 0.5 um metal1 bus
    alone, the first draw of this mirror, drops 40 mV here."""
    m = library_mirror()
    layer, (x0, y0, x1, y1) = m.port_boxes_nm()["S"]
    assert layer == "metal2"
    assert y1 - y0 >= 0.95 * nm(m.w_um)
    half_squares = (x1 - x0) / 2 / (y1 - y0)
    r_half_ohm = half_squares * stack.sheet_ohm_sq("met2")
    drop_v = 3e-3 / 2 * r_half_ohm / 2
    assert drop_v <= 1e-3, (half_squares, r_half_ohm, drop_v)
    bus = [b for _l, b, role in m.shapes_nm() if role == "S bus"][0]
    bus_drop_v = 3e-3 / 2 * (bus[2] - bus[0]) / 2 / (bus[3] - bus[1]) * stack.sheet_ohm_sq("met1") / 2
    assert bus_drop_v > 0.03  # the first draw's 40 mV


def test_s_plate_has_a_via1_on_every_s_column():
    m = library_mirror()
    s_cols = [b for net, b in m.row.columns_nm() if net == "S"]
    vias = [b for _l, b, role in m.shapes_nm() if role == "S plate via1"]
    assert len(vias) == len(s_cols) > m.row.fingers // 2
    _layer, plate = m.port_boxes_nm()["S"]
    for v in vias:
        assert plate[0] <= v[0] and v[2] <= plate[2] and plate[1] <= v[1] and v[3] <= plate[3]


# ---------------------------------------------------------------- outputs

def test_schematic():
    m = Mirror("pfet", 4, 25, 1.5, 48, 1)
    text = m.schematic()
    assert m.name == "mirror_pfet_r4_w25_l1p5_nf48_d1"
    assert f".subckt {m.name} IN OUT S B\n" in text
    assert "XMIN IN IN S B sky130_fd_pr__pfet_01v8 W=25 L=1.5 nf=1 m=48\n" in text
    assert "XMOUT OUT IN S B sky130_fd_pr__pfet_01v8 W=25 L=1.5 nf=1 m=192\n" in text
    assert "XMD S S S B sky130_fd_pr__pfet_01v8 W=25 L=1.5 nf=1 m=2\n" in text
    assert "XMD" not in Mirror("nfet", 2, 2, 0.5, 2, 0).schematic()


def test_tcl_ports_in_order():
    lines = Mirror("pfet", 4, 5, 0.5, 2).draw().text().splitlines()
    order = []
    for i, ln in enumerate(lines):
        mt = re.match(r"port make (\d+)", ln)
        if mt:
            order.append((int(mt.group(1)), lines[i - 1].split()[1], lines[i - 1].split()[-1]))
    assert sorted(order) == [(1, "IN", "metal2"), (2, "OUT", "metal2"), (3, "S", "metal2"), (4, "B", "metal1")]


def test_registered_as_a_primitive():
    from chitank.cells import PRIMITIVES
    assert PRIMITIVES["mirror"] is Mirror
    assert mirror_mod.Mirror.keys == ("type", "ratio", "w", "l", "nf", "dummies")


# ---------------------------------------------------------------- built and extracted by Magic

def _magic(tmp_path, cell, script):
    tcl = tmp_path / "mag" / "run.tcl"
    tcl.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\n{script}quit -noprompt\n")
    return run_magic(tcl, tmp_path / "mag")


@pytest.fixture(scope="module", params=[("nfet", 4, 2, 0.5, 2, 1), ("pfet", 2, 3, 0.5, 4, 2), "library"],
                ids=["nfet_r4_nf2", "pfet_r2_nf4", "library"])
def built(request, tmp_path_factory):
    cell = library_mirror() if request.param == "library" else Mirror(*request.param)
    tmp = tmp_path_factory.mktemp(cell.name)
    build_cell(cell, tmp)
    return cell, tmp


def test_magic_extracts_the_mirror(built):
    """In Magic's netlist: nf fingers with gate IN and drain (or source) IN,
    ratio x nf with gate IN and OUT, the dummies all on S, each W by L of the
    kit's model, body B; ports IN OUT S B."""
    cell, tmp = built
    _magic(tmp, cell, "extract all\next2spice lvs\next2spice\n")
    text = (tmp / "mag" / f"{cell.name}.spice").read_text()
    assert f".subckt {cell.name} IN OUT S B" in text
    devs = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert {d[5] for d in devs} == {cell.model}
    assert all(d[4] == "B" and f"w={cell.w_um:g}" in d and f"l={cell.l_um:g}" in d for d in devs)
    kinds = Counter((tuple(sorted((d[1], d[3]))), d[2]) for d in devs)
    assert kinds == {(("IN", "S"), "IN"): cell.nf, (("OUT", "S"), "IN"): cell.ratio * cell.nf,
                     (("S", "S"), "S"): 2 * cell.dummies}


def test_magic_full_drc_is_clean(built):
    cell, tmp = built
    out = _magic(tmp, cell, "drc style drc(full)\ndrc on\ndrc check\ndrc catchup\n"
                            "puts \"DRC COUNT [drc list count total]\"\n")
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, out
