"""chitank.primitives.tile: the tile test cell (a met5 spiral and an NMOS
cross-coupled pair inside the tile's p+ ring). Refusals, the name, the
placement and its clearance, the composed schematic, and on cells built by
Magic: the tile ring's gap (li and metal1 broken once over closed p+, at least
8 squares of p+ between the last contacts), the pair's ring closed, the spiral
read back, Magic's extraction against the schematic, Magic's full DRC, and the
guard-ring check."""
import re
import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

from chitank import cells as cells_mod
from chitank import tech
from chitank.build import build_cell, run_magic
from chitank.check import spiral as spiral_check
from chitank.primitives import ParameterError
from chitank.primitives.guard_ring import GAP_SQUARES, ring_rules
from chitank.primitives.pair import Pair
from chitank.primitives.spiral import MARKER_LENGTH_UM, OctagonSpiral, SquareSpiral
from chitank.magic import Tcl
from chitank.primitives.tile import (CLEARANCE_UM, PORTS, Tile, drawn_bbox_nm, tile_ring_space_um,
                                     wide_met1_space_um)

GRID_NM = 5
# the library's tile: the shielded square spiral that it replaces, an nfet pair of 4 fingers a side
LIBRARY = dict(shape="square", n=3, w=10, s=2, dout=250, shield=True, type="nfet", pair_w=5, pair_l=0.15,
               nf=4, dummies=1, pattern="ABBA")
LIBRARY_TOML = """kit = "sky130"

[[cell]]
primitive = "tile"
shape = "square"
n = 3
w = 10
s = 2
dout = 250
shield = true
type = "nfet"
pair_w = 5
pair_l = 0.15
nf = 4
dummies = 1
pattern = "ABBA"
"""
# an octagon of 2.5 turns, whose B lead runs east, towards the pair; no shield; lvt, 2 dummies
OCTAGON = dict(shape="octagon", n=2.5, w=10, s=2, dout=200, type="nfet_lvt", pair_w=2, nf=6, dummies=2)


def nm(x_um):
    return round(x_um * 1000)


# ---------------------------------------------------------------- name, keys, refusals

def test_name_and_keys():
    t = Tile(**LIBRARY)
    assert t.name == "tile_square_n3_w10_s2_d250_pgs_nfet_w5_l0p15_nf4_d1_abba"
    assert t.primitive == "tile" and t.ports == ["A", "B", "OUTP", "OUTN", "S", "VSS"]
    assert set(Tile.defaults) <= set(Tile.keys)
    # the defaults: no shield, the kit's least L, one dummy, ABBA
    d = Tile("octagon", 2, 12, 2, 150, "nfet", 5, 2)
    assert d.name == "tile_octagon_n2_w12_s2_d150_nfet_w5_l0p15_nf2_d1_abba"
    assert d.spiral.name == OctagonSpiral(2, 12, 2, 150).name and d.spiral.shield is None
    assert d.pair.name == Pair("nfet", 5, None, 2).name


def test_library_toml_block(tmp_path, monkeypatch):
    """The [[cell]] block that the library's tile takes, loaded by chitank.cells
    with the tile registered here (chitank/cells.py does not register it yet)."""
    monkeypatch.setitem(cells_mod.PRIMITIVES, Tile.primitive, Tile)
    path = tmp_path / "cells.toml"
    path.write_text(LIBRARY_TOML)
    (cell,) = cells_mod.load(path)
    assert cell.name == Tile(**LIBRARY).name
    bad = tmp_path / "pfet.toml"
    bad.write_text(LIBRARY_TOML.replace('type = "nfet"', 'type = "pfet"'))
    with pytest.raises(cells_mod.CellsError, match="NMOS"):
        cells_mod.load(bad)


def test_registered_in_cells():
    assert cells_mod.PRIMITIVES.get("tile") is Tile


@pytest.mark.parametrize("kind", ["pfet", "pfet_lvt"])
def test_pfet_pair_refused(kind):
    params = dict(LIBRARY, type=kind)
    with pytest.raises(ParameterError, match="NMOS"):
        Tile(**params)


@pytest.mark.parametrize("field, bad", [
    ("shape", "circle"), ("shape", None), ("shape", "Square"), ("n", "3"), ("n", float("nan")),
    ("w", True), ("s", None), ("dout", float("inf")), ("shield", "met1"), ("shield", 1), ("shield", None),
    ("type", "nokit"), ("type", None), ("type", 1), ("pair_w", "5"), ("pair_w", float("nan")),
    ("pair_l", True), ("nf", 4.0), ("nf", "4"), ("nf", 3), ("dummies", -1), ("dummies", 1.5),
    ("pattern", "abba"), ("pattern", None)])
def test_garbled_parameter(field, bad):
    params = dict(LIBRARY)
    params[field] = bad
    with pytest.raises(ParameterError):
        Tile(**params)


def test_missing_parameter():
    params = dict(LIBRARY)
    del params["pair_w"]
    with pytest.raises(TypeError):
        Tile(**params)


def test_parts_refuse_as_alone():
    """The spiral's and the pair's own limits hold in the tile: met5.1 and
    poly.1a, just past them."""
    r = tech.rules()
    with pytest.raises(ParameterError, match=r"met5\.1"):
        Tile(**dict(LIBRARY, w=round(r["met5_width_um"] - 2 * GRID_NM / 1000, 3)))
    with pytest.raises(ParameterError, match=r"poly\.1a"):
        Tile(**dict(LIBRARY, pair_l=0.145))


# ---------------------------------------------------------------- placement

@pytest.mark.parametrize("params", [LIBRARY, OCTAGON, dict(LIBRARY, n=3.25, shield=False),
                                    dict(LIBRARY, shape="octagon", n=2.75, dout=200)])
def test_clearance_and_ring_spacing(params):
    """The pair's ring stands CLEARANCE_UM (20 um) east of everything the
    spiral draws, so 20 um or more from the outer turn; the tile ring's inner
    box holds the spiral and the pair's ring with tile_ring_space_um() to spare."""
    t = Tile(**params)
    from_drawing, from_turn = t.clearance_um()
    assert from_drawing == pytest.approx(CLEARANCE_UM, abs=1e-9)
    assert from_turn >= CLEARANCE_UM
    assert CLEARANCE_UM == 20.0
    sx0, sy0, sx1, sy1 = t.spiral_bbox_nm()
    px0, py0, px1, py1 = t.pair_ring_box_nm()
    ix0, iy0, ix1, iy1 = (nm(v) for v in t.ring().inner_box_um())
    cl = nm(tile_ring_space_um())
    assert ix0 == min(sx0, px0) - cl and iy0 == min(sy0, py0) - cl
    assert ix1 == max(sx1, px1) + cl and iy1 == max(sy1, py1) + cl
    assert abs((py0 + py1) / 2) <= GRID_NM  # the pair's centre on the spiral's axis
    for v in t.pair_offset_nm():
        assert v % GRID_NM == 0


def test_ring_space_from_kit():
    """met1.3b read from the kit (0.28 um in sky130A's Magic technology file,
    widespacing line) sets the spacing; it is above met1.2 and diff/tap.3."""
    r = ring_rules()
    assert wide_met1_space_um() > r["met1_space_um"]
    assert tile_ring_space_um() == max(wide_met1_space_um(), r["diff_space_um"], r["li_space_um"])


def test_garbled_kit_rule(tmp_path):
    text = tech.magic_tech_path().read_text(errors="replace")
    no_rule = tmp_path / "no_met1_3b.tech"
    no_rule.write_text(text.replace("(met1.3b)", "(met1.3x)"))
    with pytest.raises(tech.KitError, match=r"met1\.3b"):
        wide_met1_space_um(str(no_rule))
    two = tmp_path / "two_values.tech"
    two.write_text(text.replace("*obsm1 3005 allm1 280", "*obsm1 3005 allm1 300", 1))
    with pytest.raises(tech.KitError, match=r"\[280, 300\]"):
        wide_met1_space_um(str(two))


def test_drawn_bbox():
    t = Tcl("host")
    t.box("metal5", -1.5, 0, 2, 1)
    t.polygon("metal5", [(0, 0), (3, 3), (0, 3)])
    assert drawn_bbox_nm(t) == (-1500, 0, 3000, 3000)
    with pytest.raises(ParameterError, match="paints nothing"):
        drawn_bbox_nm(Tcl("empty"))
    # the spiral's drawing: its A lead's far end, the shield's spine
    sp = Tile(**LIBRARY).spiral
    x0, y0, x1, y1 = drawn_bbox_nm(sp.draw())
    assert x0 == -nm(sp.dout_um / 2 + sp.s_um + 2 * sp.w_um + MARKER_LENGTH_UM)  # the A lead, as far as B
    assert y1 == nm(sp.dout_um / 2 + sp.shield.margin_um + sp.shield.spine_um)


def test_strap_only_with_shield():
    t = Tile(**LIBRARY)
    x0, y0, x1, y1 = t.strap_box_um()
    assert (x0, x1) == (t.spiral.shield.port_box_um()[0], t.spiral.shield.port_box_um()[2])
    assert y0 == t.ring().outer_box_um()[1]
    assert Tile(**OCTAGON).strap_box_um() is None


# ---------------------------------------------------------------- outputs

def _devices(text):
    """{(sorted (d, s), g, b, model): count, resistors} of a SPICE text, m counted."""
    text = text.replace("\n+", " ")
    fets, res = Counter(), []
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0][0] in "Xx" and len(t) > 5:
            m = next((int(v.split("=")[1]) for v in t if v.lower().startswith("m=")), 1)
            fets[(tuple(sorted((t[1], t[3]))), t[2], t[4], t[5])] += m
        elif t[0][0] in "Rr":
            kv = dict(v.lower().split("=") for v in t[4:] if "=" in v)
            res.append((tuple(sorted(t[1:3])), t[3], float(kv["w"]), float(kv["l"])))
    return fets, res


def test_schematic_composed():
    t = Tile(**LIBRARY)
    text = t.schematic()
    assert f".subckt {t.name} A B OUTP OUTN S VSS\n" in text and text.endswith(".ends\n")
    fets, res = _devices(text)
    p_fets, _ = _devices(t.pair.schematic())
    _, s_res = _devices(t.spiral.schematic())
    # the pair's devices with their body B on VSS, the spiral's marker resistor as it is
    assert fets == {(ds, g, "VSS", model): n for (ds, g, _b, model), n in p_fets.items()}
    assert res == s_res == [(("A", "B"), "sky130_fd_pr__res_generic_m5", 10.0, 2.0)]
    assert "XMD" not in Tile(**dict(LIBRARY, dummies=0)).schematic()


def test_tcl_ports_in_order():
    lines = Tile(**LIBRARY).draw().text().splitlines()
    order = []
    for i, ln in enumerate(lines):
        m = re.match(r"port make (\d+)", ln)
        if m:
            order.append((int(m.group(1)), lines[i - 1].split()[1], lines[i - 1].split()[-1]))
    assert sorted(order) == [(1, "A", "metal5"), (2, "B", "metal5"), (3, "OUTP", "metal2"),
                             (4, "OUTN", "metal2"), (5, "S", "metal1"), (6, "VSS", "metal1")]
    assert [k for k, _n, _l in sorted(order)] == list(range(1, len(PORTS) + 1))


# ---------------------------------------------------------------- built by Magic

def _gds_layer(tech_text, name):
    """(layer, datatype) of a layer of the kit's gdsii output style, read here."""
    gds = re.search(r"^style gdsii\s*$(.*?)^style\s", tech_text, re.M | re.S).group(1)
    m = re.search(r"^\s*layer\s+" + name + r"\s[^\n]*\n(?:(?!\s*layer\s)[^\n]*\n)*?\s*calma\s+(\d+)\s+(\d+)",
                  gds, re.M)
    assert m, name
    return int(m.group(1)), int(m.group(2))


@pytest.fixture(scope="module")
def tech_text():
    return tech.magic_tech_path().read_text(errors="replace")


@pytest.fixture(scope="module", params=[LIBRARY, OCTAGON], ids=["library", "octagon_n2p5"])
def built(request, tmp_path_factory):
    cell = Tile(**request.param)
    tmp = tmp_path_factory.mktemp(cell.name)
    gds = build_cell(cell, tmp)
    return cell, tmp, gds


def _magic(tmp, cell, script):
    tcl = tmp / "mag" / "run.tcl"
    tcl.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\n{script}quit -noprompt\n")
    return run_magic(tcl, tmp / "mag")


class _Gds:
    """The built GDS's layers as merged KLayout regions, in nm (the kit's
    GDS database unit is 1 nm, checked)."""

    def __init__(self, gds, tech_text):
        self.ly = db.Layout()
        self.ly.read(str(gds))
        assert abs(self.ly.dbu - 0.001) < 1e-12
        self.top = self.ly.top_cell()
        self.tech_text = tech_text

    def __getitem__(self, name):
        li = self.ly.find_layer(*_gds_layer(self.tech_text, name))
        return db.Region() if li is None else db.Region(self.top.begin_shapes_rec(li)).merged()


def _rings(g):
    """(tile ring, pair's ring) polygons of the p+ taps: the one whose hull
    holds everything, and the one whose hole holds the gates."""
    ptap = (g["TAP"] & g["PSDM"]).merged()
    polys = sorted(ptap.each(), key=lambda p: p.bbox().area())
    assert len(polys) == 2, [p.bbox() for p in polys]
    return polys[1], polys[0]


def _frame(poly):
    return db.Region(poly)


def test_tile_ring_gap(built, tech_text):
    """The tile ring's p+ closed; its li and metal1 broken once, the breaks
    over the closed p+ between the last tap contacts either side, with at least
    8 squares of p+ between those contacts (Magic's cuts as written)."""
    cell, _tmp, gds = built
    g = _Gds(gds, tech_text)
    tile, _pair = _rings(g)
    assert tile.holes() == 1
    assert tile.bbox() == db.Box(*(nm(v) for v in cell.ring().outer_box_um()))
    frame = _frame(tile)
    li, m1 = (g["LI"] & frame).merged(), (g["MET1"] & frame).merged()
    for reg, what in ((li, "li"), (m1, "metal1")):
        # one piece and no hole: a frame broken exactly once
        assert [p.holes() for p in reg.each()] == [0], what
    w_nm = nm(cell.ring().w_um)
    _ox0, _oy0, _ox1, oy1 = (nm(v) for v in cell.ring().outer_box_um())
    top_side = db.Region(db.Box(tile.bbox().left, oy1 - w_nm, tile.bbox().right, oy1))
    cuts = sorted(p.bbox() for p in (g["CONT"] & top_side).each())
    gaps = sorted(((b.left - a.right, a.right, b.left) for a, b in zip(cuts, cuts[1:])), reverse=True)
    free, left, right = gaps[0]
    assert free / w_nm >= GAP_SQUARES == 8
    assert gaps[1][0] < w_nm  # one stretch without contacts: the gap
    # the li and metal1 breaks lie within that stretch of p+, and no cut in either break
    for reg in (li, m1):
        hole = top_side - reg
        assert hole.count() == 1
        b = hole.bbox()
        assert left <= b.left and b.right <= right
        assert (g["MCON"] & hole).is_empty() and (g["CONT"] & hole).is_empty()


def test_pair_ring_closed(built, tech_text):
    """The pair's own p+ ring: closed in p+, li and metal1, round every gate."""
    cell, _tmp, gds = built
    g = _Gds(gds, tech_text)
    tile, pair = _rings(g)
    assert pair.holes() == 1
    hole = db.Region(db.Polygon(list(pair.each_point_hole(0))))
    gates = (g["DIFF"] & g["POLY"]).merged()
    assert gates.count() == 2 * cell.pair.nf + 2 * cell.pair.dummies
    assert (gates - hole).is_empty()
    frame = _frame(pair)
    for name in ("LI", "MET1"):
        assert [p.holes() for p in (g[name] & frame).merged().each()] == [1], name
    assert not (g["CONT"] & frame).is_empty()
    # the pair's ring stands CLEARANCE_UM east of the spiral's metal (met5, met4, the shield's met1)
    spiral_metal = g["MET5"] + g["MET4"] + g["VIA4"] + g["MET5RES"]
    if cell.shield:
        fp = db.Region(db.Box(*(nm(v) for v in (-cell.spiral.dout_um / 2, -cell.spiral.dout_um / 2,
                                                cell.spiral.dout_um / 2, cell.spiral.dout_um / 2))))
        # the shield and its strap: the met1 under the footprint and joined to it, less the tile ring's
        spiral_metal += (g["MET1"] - _frame(tile)).interacting(fp)
    assert pair.bbox().left - spiral_metal.bbox().right == nm(CLEARANCE_UM)


def test_spiral_reads_back(built):
    """The spiral read-back of the tile's GDS, pair and rings in it, equals the tile's spiral."""
    cell, _tmp, gds = built
    rb = spiral_check.read_back(gds)
    assert spiral_check.compare(rb, cell.spiral) == []
    kind = {"square": SquareSpiral, "octagon": OctagonSpiral}[cell.shape]
    assert (rb.shape, rb.n, rb.w_um, rb.s_um, rb.dout_um) == (
        cell.shape, cell.spiral.n, cell.spiral.w_um, cell.spiral.s_um, cell.spiral.dout_um)
    assert isinstance(cell.spiral, kind)


def test_magic_extracts_the_schematic(built):
    """Magic's netlist of the tile: ports A B OUTP OUTN S VSS in order, the
    pair's devices crossed with their body on VSS (the tile ring and the pair's
    ring one substrate net), the spiral's marker resistor between A and B: the
    schematic's devices, m counted."""
    cell, tmp, _gds = built
    _magic(tmp, cell, "extract all\next2spice lvs\next2spice\n")
    text = (tmp / "mag" / f"{cell.name}.spice").read_text().replace("\n+", " ")
    heads = [ln.split() for ln in text.splitlines() if ln.startswith(".subckt")]
    assert heads == [[".subckt", cell.name, "A", "B", "OUTP", "OUTN", "S", "VSS"]]
    got_fets, got_res = _devices(text)
    want_fets, want_res = _devices(cell.schematic())
    assert got_fets == want_fets
    assert got_res == want_res
    assert {b for (_ds, _g, b, _m) in got_fets} == {"VSS"}


def test_magic_full_drc_is_clean(built):
    cell, tmp, _gds = built
    out = _magic(tmp, cell, "drc style drc(full)\ndrc on\ndrc check\ndrc catchup\n"
                            "puts \"DRC COUNT [drc list count total]\"\n")
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, out


def test_guard_ring_check_passes(built):
    """chitank.check.guard_ring, run as its command on the tile's GDS: the
    pair's group in its own ring, the tile ring's gap, no loop round the spiral."""
    _cell, _tmp, gds = built
    res = subprocess.run([sys.executable, "-m", "chitank.check.guard_ring", str(gds)], capture_output=True,
                         text=True, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    assert "chitank.check.guard_ring: PASS" in res.stdout
