"""chitank.primitives.shield: the slotted met1 ground shield's geometry and refusals."""
import klayout.db as db
import pytest

from chitank import tech
from chitank.build import build_cell
from chitank.magic import Tcl
from chitank.primitives import ParameterError
from chitank.primitives.shield import QUADRANTS, Shield

GRID_NM = 5
# defaults at two sizes, odd grid steps (finger 2.005, slot 0.495), wide slots, no margin
SHIELDS = [(250,), (150,), (250, 2.005), (250, 1.5, 0.495), (250, 0.14, 1.0), (150, 1.5, 0.5, 4.0, 0.0)]


def nm(x_um):
    return round(x_um * 1000)


def box_nm(b):
    return db.Box(*(nm(v) for v in b))


def region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(box_nm(b))
    return r


def met1(sh):
    return region([b[1:] for b in sh.boxes()]).merged()


def test_met1_from_kit():
    r = tech.rules()
    assert tech.MET1 == "metal1"
    assert r["met1_width_um"] == pytest.approx(0.14, abs=1e-9)
    assert r["met1_space_um"] == pytest.approx(0.14, abs=1e-9)


@pytest.mark.parametrize("args", SHIELDS)
def test_on_grid_and_met1(args):
    sh = Shield(*args)
    for layer, *b in sh.boxes():
        assert layer == "metal1"
        for v in b:
            assert nm(v) % GRID_NM == 0 and abs(v * 1000 - nm(v)) < 1e-6, (b, v)
        assert b[2] > b[0] and b[3] > b[1]


@pytest.mark.parametrize("args", SHIELDS)
def test_fingers_orthogonal_to_nearest_side(args):
    """Bottom and top fingers run vertically (under the spiral's horizontal
    sides), left and right horizontally; every finger finger_um wide."""
    sh = Shield(*args)
    f = nm(sh.finger_um)
    for q, b in sh.finger_boxes_um():
        x1, y1, x2, y2 = (nm(v) for v in b)
        if q in ("bottom", "top"):
            assert x2 - x1 == f and y2 - y1 >= 2 * f, (q, b)
        else:
            assert y2 - y1 == f and x2 - x1 >= 2 * f, (q, b)


@pytest.mark.parametrize("args", SHIELDS)
def test_fingers_from_spine_to_diagonal(args):
    """Each finger starts at the spine's inner edge R = dout/2 + margin and ends
    slot short of its quadrant's diagonals at its corner nearest the centre:
    every point of a bottom finger lies at y <= -|x| - slot, and so on."""
    sh = Shield(*args)
    r = nm(sh.dout_um / 2 + sh.margin_um)
    s = nm(sh.slot_um)
    for q, b in sh.finger_boxes_um():
        x1, y1, x2, y2 = (nm(v) for v in b)
        mx, my = max(abs(x1), abs(x2)), max(abs(y1), abs(y2))
        if q == "bottom":
            assert (y1, y2) == (-r, -mx - s)
        elif q == "top":
            assert (y1, y2) == (mx + s, r)
        elif q == "left":
            assert (x1, x2) == (-r, -my - s)
        else:
            assert (x1, x2) == (my + s, r)
        assert max(abs(x1), abs(x2), abs(y1), abs(y2)) <= r


@pytest.mark.parametrize("args", SHIELDS)
def test_slots_between_neighbours(args):
    sh = Shield(*args)
    p = nm(sh.finger_um + sh.slot_um)
    for q in QUADRANTS:
        fs = [tuple(nm(v) for v in b) for qq, b in sh.finger_boxes_um() if qq == q]
        across = [b[0] for b in fs] if q in ("bottom", "top") else [b[1] for b in fs]
        across.sort()
        assert all(b - a == p for a, b in zip(across, across[1:])), q


@pytest.mark.parametrize("args", SHIELDS)
def test_spine_outside_footprint_fingers_cover_it(args):
    sh = Shield(*args)
    fp = region([sh.footprint_um()])
    h = nm(sh.dout_um / 2)
    assert sh.footprint_um() == (-sh.dout_um / 2, -sh.dout_um / 2, sh.dout_um / 2, sh.dout_um / 2)
    spine = region(sh.spine_boxes_um())
    assert (spine & fp).is_empty()
    assert spine.bbox() == db.Box(*(v * (h + nm(sh.margin_um + sh.spine_um)) for v in (-1, -1, 1, 1)))
    fingers = region([b for _q, b in sh.finger_boxes_um()])
    assert (fingers - db.Region(db.Box(*(v * (h + nm(sh.margin_um)) for v in (-1, -1, 1, 1))))).is_empty()
    assert {q for q, _b in sh.finger_boxes_um()} == set(QUADRANTS)


@pytest.mark.parametrize("args", SHIELDS)
def test_one_piece_no_hole_every_finger_on_spine(args):
    sh = Shield(*args)
    m = met1(sh)
    assert m.count() == 1
    assert next(m.each()).holes() == 0
    spine = region(sh.spine_boxes_um())
    for _q, b in sh.finger_boxes_um():
        # each finger shares an edge of its full width with the spine
        fb = box_nm(b)
        grown = db.Region(fb).sized(1) & spine
        assert grown.area() >= min(fb.width(), fb.height()), b


@pytest.mark.parametrize("args", SHIELDS)
def test_spine_gap(args):
    """The spine ring is open at the top right corner by a gap of 2 slot: with the
    gap filled, the shield closes round the centre."""
    sh = Shield(*args)
    gap = sh.gap_box_um()
    assert nm(gap[2] - gap[0]) == 2 * nm(sh.slot_um)
    assert gap[2] == sh.dout_um / 2 + sh.margin_um and gap[1] == sh.dout_um / 2 + sh.margin_um
    assert (met1(sh) & region([gap])).is_empty()
    closed = (met1(sh) + region([gap])).merged()
    assert closed.count() == 1
    poly = next(closed.each())
    assert poly.holes() == 1
    assert db.Polygon(list(poly.each_point_hole(0))).inside(db.Point(0, 0))


@pytest.mark.parametrize("args", SHIELDS)
def test_space_check_whole_shield(args):
    """Every space of the shield, inside and outside the footprint, is at least
    slot; the slots are exactly slot, one grid step more finds them."""
    sh = Shield(*args)
    m = met1(sh)
    s = nm(sh.slot_um)
    assert m.space_check(s).is_empty()
    assert not m.space_check(s + GRID_NM).is_empty()
    assert m.width_check(nm(sh.finger_um)).is_empty()


def test_default_turns_into_itself():
    """Finger 1.5 um is an even number of grid steps: the pattern is centred and
    the same turned by 90 degrees, but for the spine's gap and port."""
    sh = Shield(250)
    fingers = region([b for _q, b in sh.finger_boxes_um()]).merged()
    assert (fingers ^ fingers.transformed(db.Trans(db.Trans.R90))).is_empty()
    assert (fingers ^ fingers.transformed(db.Trans(db.Trans.M0))).is_empty()


def test_port_on_spine():
    sh = Shield(250)
    port = region([sh.port_box_um()])
    assert (port - region(sh.spine_boxes_um())).is_empty()
    assert sh.port_box_um() == (-130.0, -130.0, -126.0, -126.0)


def test_paint_and_draw():
    sh = Shield(150)
    t = sh.paint(Tcl("top"), 3)
    text = t.text()
    assert text.count("paint metal1") == len(sh.boxes())
    assert "label VSS FreeSans 1 0 0 0 c metal1\nport make 3" in text
    assert sh.draw().cell == sh.name
    assert sh.schematic().splitlines()[-2:] == [f".subckt {sh.name} VSS", ".ends"]


def test_magic_draws_the_boxes(tmp_path):
    """Magic's GDS of the shield cell has the met1 of boxes() and the VSS port."""
    sh = Shield(150)
    gds = build_cell(sh, tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    ml, md = tech.gds_layers(keys=("met1",))["met1"]
    got = db.Region(top.begin_shapes_rec(ly.find_layer(ml, md)))
    want = met1(sh).transformed(db.ICplxTrans(0.001 / ly.dbu))
    assert (got ^ want).is_empty()
    texts = [s.text.string for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()]
    assert "VSS" in texts
    assert (tmp_path / "spice" / f"{sh.name}.spice").read_text() == sh.schematic()


# ------------------------------------------------------------ refusals

def test_rule_limits():
    Shield(250, finger_um=0.14)
    with pytest.raises(ParameterError, match=r"met1\.1"):
        Shield(250, finger_um=0.135)
    Shield(250, slot_um=0.14)
    with pytest.raises(ParameterError, match=r"met1\.2"):
        Shield(250, slot_um=0.135)
    with pytest.raises(ParameterError, match=r"met1\.1"):
        Shield(250, spine_um=0.135)


def test_slot_zero_refused():
    """Design review R9: a shield with slot width 0 is refused, not drawn as a plate."""
    with pytest.raises(ParameterError, match=r"slot = 0 um is below the met1 spacing rule"):
        Shield(250, slot_um=0)


@pytest.mark.parametrize("key,value", [("finger_um", 1.502), ("slot_um", 0.501), ("spine_um", 4.001),
                                       ("margin_um", 1.0025)])
def test_off_grid(key, value):
    with pytest.raises(ParameterError, match="off the 5 nm step"):
        Shield(250, **{key: value})


def test_dout_off_grid():
    # dout/2 is the footprint's edge: dout on a 10 nm step
    Shield(250.01)
    with pytest.raises(ParameterError, match="off the 10 nm step"):
        Shield(250.005)


def test_footprint_too_small():
    """The centre finger (x -0.75 .. 0.75) runs from -R to -0.75 - slot: R >= 2 finger
    + slot + finger/2 = 4.25 um, dout = 2 (R - margin) = 6.5 um."""
    sh = Shield(6.5)
    assert len(sh.finger_boxes_um()) == 4
    with pytest.raises(ParameterError, match="too small for one finger per quadrant"):
        Shield(6.49)


def test_negative_margin():
    with pytest.raises(ParameterError, match="margin"):
        Shield(250, margin_um=-1)


@pytest.mark.parametrize("bad", ["250", True, None, float("nan"), float("inf")])
def test_garbled(bad):
    with pytest.raises(ParameterError):
        Shield(bad)
