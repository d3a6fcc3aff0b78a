"""chitank.primitives.guard_ring: the kit's rules, refusals, the closed ring and
the tile's ring with its gap, drawn and built by Magic."""
import re

import klayout.db as db
import pytest

from chitank import tech
from chitank.build import build_cell
from chitank.magic import Tcl
from chitank.primitives import ParameterError
from chitank.tech import drc_rules as read_drc_rules
from chitank.primitives.guard_ring import (GAP_SQUARES, GuardRing, default_width_um,
                                           ring_rules)

GRID_NM = 5


def nm(x_um):
    return round(x_um * 1000)


def region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*(nm(v) for v in b)))
    return r.merged()


def layer_boxes(ring, layer):
    return [tuple(b[1:]) for b in ring.boxes() if b[0] == layer]


def hole_counts(reg):
    """Holes of each polygon of a merged region."""
    return [p.holes() for p in reg.each()]


def drc_value(text, rule, first):
    """The value of a drc line naming rule, read here by a regex of its own
    (continuation lines joined)."""
    text = text.replace("\\\n", " ")
    m = re.search(r"^\s*\w+\s+(?:[^\n\"]*[\s,])?" + re.escape(first) + r"[^\n\"]*?\s(\d+)\s[^\n]*\(" + re.escape(rule)
                  + r"\)\"", text, re.M)
    assert m, rule
    return int(m.group(1)) / 1000.0  # the drc unit is 1 nm here (test_rules_from_kit reads it)


@pytest.fixture(scope="module")
def tech_text():
    return tech.magic_tech_path().read_text(errors="replace")


def test_rules_from_kit(tech_text):
    r = ring_rules()
    # the kit's drc unit: gdsii scalefactor (nm) over the drc scalefactor
    assert re.search(r"^\s*scalefactor\s+10\s+nanometers", tech_text, re.M)
    assert re.search(r"^drc\s*\n\s*style drc .*\n\s*scalefactor 10\s*$", tech_text, re.M)
    assert r["licon_um"] == drc_value(tech_text, "licon.1", "psc/li")
    assert r["tap_licon_enc_um"] == drc_value(tech_text, "licon.7", "psc/a")
    assert r["mcon_space_um"] == drc_value(tech_text, "mcon.2", "mcon/m1")
    assert r["nwell_tap_enc_um"] == drc_value(tech_text, "diff/tap.10", "*nsd")
    assert default_width_um() == pytest.approx(r["licon_um"] + 2 * r["tap_licon_enc_um"], abs=1e-9)
    assert r["met1_area_um2"] == pytest.approx(
        int(re.search(r"^\s*area allm1,\S*\s+(\d+)\s.*\(met1\.6\)", tech_text, re.M).group(1)) * 1e-6)


GARBLED_DRC = """\
tech
 format 35
end

cifoutput
style gdsii
 scalefactor 10  nanometers
 gridlimit 5
end

drc
 style drc variants (fast),(full)
 scalefactor 10
 width ndc/li 170 "N-diffusion contact width < %d (licon.1)"
 width psc/li 170 "P-tap contact width < %d (licon.1)"
 width pc/li 180 "poly contact width < %d (licon.1)"
end
"""


def test_reader_refuses_missing_and_ambiguous_rules(tmp_path):
    path = tmp_path / "garbled.tech"
    path.write_text(GARBLED_DRC)
    got = read_drc_rules((("c", "width", "licon.1", "psc/li", None),), str(path))
    assert got == {"c": 0.17}
    with pytest.raises(tech.KitError, match=r"licon\.7"):
        read_drc_rules((("e", "surround", "licon.7", "psc/a", None),), str(path))
    with pytest.raises(tech.KitError, match=r"values \[170, 180\]"):
        read_drc_rules((("c", "width", "licon.1", None, None),), str(path))


# ---------------------------------------------------------------- refusals

def test_width_limit():
    w_min = default_width_um()
    GuardRing("p", 5, 5, w=w_min)
    with pytest.raises(ParameterError, match=r"licon\.7"):
        GuardRing("p", 5, 5, w=round(w_min - GRID_NM / 1000, 3))


@pytest.mark.parametrize("field", ["inner_w", "inner_h", "w"])
@pytest.mark.parametrize("bad", ["5", True, float("nan"), float("inf")])
def test_garbled_parameter(field, bad):
    params = {"kind": "p", "inner_w": 5, "inner_h": 5, "w": 0.5}
    params[field] = bad
    with pytest.raises(ParameterError):
        GuardRing(**params)


@pytest.mark.parametrize("kind", ["nokit", "P", "", None, 1])
def test_unknown_kind(kind):
    with pytest.raises(ParameterError, match="kind"):
        GuardRing(kind, 5, 5)


def test_off_grid_and_empty():
    with pytest.raises(ParameterError, match="grid"):
        GuardRing("p", 5.0025, 5)
    with pytest.raises(ParameterError, match="empty"):
        GuardRing("n", 0, 5)
    with pytest.raises(ParameterError, match="true or false"):
        GuardRing("p", 10, 5, gap="yes")
    with pytest.raises(ParameterError, match="net name"):
        GuardRing("p", 10, 5, port="V SS")


def test_gap_needs_room():
    w = default_width_um()
    free = GAP_SQUARES * w
    with pytest.raises(ParameterError, match="too narrow for the gap"):
        GuardRing("p", round(free - 2 * w, 3), 5, gap=True)
    GuardRing("p", round(free + 2 * w, 2), 5, gap=True)


# ---------------------------------------------------------------- geometry

RINGS = [("p", 5, 5, None), ("n", 5, 5, None), ("p", 12.3, 7.05, 0.6), ("n", 3, 20, 1.0), ("p", 1, 1, None)]


@pytest.mark.parametrize("kind, iw, ih, w", RINGS)
def test_closed_ring(kind, iw, ih, w):
    ring = GuardRing(kind, iw, ih, w=w)
    diff = region(layer_boxes(ring, ring.diffusion))
    for layer in (ring.diffusion, "locali", "metal1"):
        reg = region(layer_boxes(ring, layer))
        assert hole_counts(reg) == [1], layer
    # the hole is the inner box, the outline the outer box
    (poly,) = list(diff.each())
    assert poly.bbox() == db.Box(*(nm(v) for v in ring.outer_box_um()))
    hole = db.SimplePolygon(list(poly.each_point_hole(0)))
    assert hole.bbox() == db.Box(*(nm(v) for v in ring.inner_box_um()))
    assert hole.area() == hole.bbox().area()


@pytest.mark.parametrize("kind, iw, ih, w", RINGS)
def test_contacts_all_round(kind, iw, ih, w):
    ring = GuardRing(kind, iw, ih, w=w)
    r = ring_rules()
    diff = region(layer_boxes(ring, ring.diffusion))
    li = region(layer_boxes(ring, "locali"))
    m1 = region(layer_boxes(ring, "metal1"))
    cont = layer_boxes(ring, ring.contact)
    mcon = layer_boxes(ring, "viali")
    assert len(cont) == 4 and len(mcon) == 4
    enc = nm(r["tap_licon_enc_um"])
    for b in cont:
        box = region([b])
        assert (box - diff.sized(-enc)).is_empty()       # licon.7 all round
        assert (box.sized(nm(r["li_licon_enc_um"])) - li).is_empty()
    for b in mcon:
        box = region([b])
        assert (box - li).is_empty()
        assert (box.sized(nm(r["met1_mcon_enc_um"])) - m1).is_empty()
    # the rows keep their spacing, and every side has a row along it
    assert region(cont).space_check(nm(r["licon_space_um"])).is_empty()
    assert region(mcon).space_check(nm(r["mcon_space_um"])).is_empty()
    ox0, oy0, ox1, oy1 = (nm(v) for v in ring.outer_box_um())
    w_nm = nm(ring.w_um)
    sides = [db.Box(ox0, oy0, ox1, oy0 + w_nm), db.Box(ox0, oy1 - w_nm, ox1, oy1),
             db.Box(ox0, oy0, ox0 + w_nm, oy1), db.Box(ox1 - w_nm, oy0, ox1, oy1)]
    for side in sides:
        assert not (region(cont) & db.Region(side)).is_empty()


def test_n_ring_in_nwell():
    ring = GuardRing("n", 5, 5)
    r = ring_rules()
    nwell = region(layer_boxes(ring, "nwell"))
    diff = region(layer_boxes(ring, "nsubdiff"))
    assert (diff.sized(nm(r["nwell_tap_enc_um"])) - nwell).is_empty()
    assert not layer_boxes(GuardRing("p", 5, 5), "nwell")
    assert ring.ports == ["VDD"] and GuardRing("p", 5, 5).ports == ["VSS"]


def test_on_grid():
    for ring in (GuardRing("p", 12.3, 7.05, w=0.6, x0=-3.215, y0=1.005), GuardRing("n", 9, 4, gap=True)):
        for _layer, *b in ring.boxes():
            assert all(nm(v) % GRID_NM == 0 for v in b)
            assert b[2] > b[0] and b[3] > b[1]


def _gap_figures(ring):
    """The top side's contact rows either side of the gap, and the squares of
    tap between their facing ends, from the drawn boxes."""
    _ox0, _oy0, _ox1, oy1 = (nm(v) for v in ring.outer_box_um())
    w_nm = nm(ring.w_um)
    top = sorted((tuple(nm(v) for v in b) for b in layer_boxes(ring, ring.contact)
                  if nm(b[3]) > oy1 - w_nm and nm(b[1]) >= oy1 - w_nm))
    assert len(top) == 2
    left, right = top
    return left, right, (right[0] - left[2]) / w_nm


@pytest.mark.parametrize("kind, iw, ih, w", [("p", 10, 6, None), ("p", 40, 30, 0.5), ("n", 12, 3, None)])
def test_tile_ring_gap(kind, iw, ih, w):
    ring = GuardRing(kind, iw, ih, w=w, gap=True)
    r = ring_rules()
    diff = region(layer_boxes(ring, ring.diffusion))
    assert hole_counts(diff) == [1]  # the diffusion closed
    for layer in ("locali", "metal1"):
        reg = region(layer_boxes(ring, layer))
        # open by one gap: one piece, no hole
        assert hole_counts(reg) == [0], layer
    left, right, squares = _gap_figures(ring)
    assert squares >= 8 and squares == pytest.approx(ring.gap_squares())
    # no contact, li or metal1 between the last contacts except li.5 and met1.5 past them
    between = db.Region(db.Box(left[2], left[1], right[0], left[3]))
    assert (region(layer_boxes(ring, ring.contact)) & between).is_empty()
    assert (region(layer_boxes(ring, "viali")) & between).is_empty()
    li_gap = db.Region(db.Box(left[2] + nm(r["li_licon_enc_um"]), left[1], right[0] - nm(r["li_licon_enc_um"]),
                              left[3]))
    m1_gap = db.Region(db.Box(left[2] + nm(r["met1_mcon_enc_dir_um"]), left[1],
                              right[0] - nm(r["met1_mcon_enc_dir_um"]), left[3]))
    assert (region(layer_boxes(ring, "locali")) & li_gap).is_empty()
    assert (region(layer_boxes(ring, "metal1")) & m1_gap).is_empty()
    assert li_gap.bbox().width() >= nm(r["li_space_um"]) and m1_gap.bbox().width() >= nm(r["met1_space_um"])


def test_paint_into_existing_tcl():
    t = Tcl("host")
    t.box("metal5", 0, 0, 1, 1)
    ring = GuardRing("p", 10, 8, x0=-5, y0=-4)
    n_before = len(t.lines)
    ring.paint(t, 3)
    painted = [ln for ln in t.lines[n_before:] if ln.startswith("paint ")]
    assert len(painted) == len(ring.boxes())
    assert t.lines.count("port make 3") == 1
    assert "label VSS FreeSans 1 0 0 0 c metal1" in t.lines
    assert ring.draw().cell == ring.name


def test_schematic():
    ring = GuardRing("p", 10, 6, gap=True)
    text = ring.schematic()
    assert f".subckt {ring.name} VSS\n" in text and text.rstrip().endswith(".ends")


# ---------------------------------------------------------------- built by Magic

def _gds_layer(tech_text, name):
    """(layer, datatype) of a layer of the kit's gdsii output style, read here."""
    gds = re.search(r"^style gdsii\s*$(.*?)^style\s", tech_text, re.M | re.S).group(1)
    m = re.search(r"^\s*layer\s+" + name + r"\s[^\n]*\n(?:(?!\s*layer\s)[^\n]*\n)*?\s*calma\s+(\d+)\s+(\d+)",
                  gds, re.M)
    assert m, name
    return int(m.group(1)), int(m.group(2))


@pytest.mark.parametrize("kind, gap", [("p", True), ("n", False)])
def test_built_ring(tmp_path, tech_text, kind, gap):
    ring = GuardRing(kind, 10, 6, gap=gap)
    gds = build_cell(ring, tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()

    def read(name):
        return db.Region(top.begin_shapes_rec(ly.find_layer(*_gds_layer(tech_text, name)))).merged()

    tap, li, m1, licon = read("TAP"), read("LI"), read("MET1"), read("CONT")
    assert hole_counts(tap) == [1]
    for reg in (li, m1):
        assert hole_counts(reg) == [0 if gap else 1]
    assert licon.count() > 0 and (licon - tap).is_empty()
    r = ring_rules()
    assert all(p.bbox().width() == nm(r["licon_um"]) for p in licon.each())
    if gap:
        # the cuts as Magic wrote them: at least 8 squares of tap between the
        # last cuts either side of the gap on the top side
        _ox0, _oy0, _ox1, oy1 = (nm(v) for v in ring.outer_box_um())
        w_nm = nm(ring.w_um)
        xc = sum(nm(v) for v in (ring.inner_box_um()[0], ring.inner_box_um()[2])) // 2
        top_cuts = [p.bbox() for p in licon.each() if p.bbox().bottom >= oy1 - w_nm]
        left = max(b.right for b in top_cuts if b.right <= xc)
        right = min(b.left for b in top_cuts if b.left >= xc)
        assert (right - left) / w_nm >= 8
    if kind == "n":
        nwell = read("NWELL")
        assert (tap.sized(nm(r["nwell_tap_enc_um"])) - nwell).is_empty()
