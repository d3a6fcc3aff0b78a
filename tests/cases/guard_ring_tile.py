"""Guard-ring check cases: a tile composed with KLayout from chitank's own
generators, each part built by Magic (chitank.build.build_cell), then one
edit per case.

The tile: the square spiral n 2, w 15, s 2, dout 150 um at the origin, an nfet
pair and a pfet pair (chitank.primitives.pair.Pair, each in its own ring)
below it, and the tile's p+ ring (chitank.primitives.guard_ring.GuardRing,
gap=True) round them all. The parts are flattened into one top cell at their
offsets; an edit then erases, moves or adds shapes on the kit's GDS layers
(read from the kit's Magic technology file, cifoutput style gdsii, here).

    python tests/cases/guard_ring_tile.py CASE OUT.gds
"""
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from chitank import tech
from chitank.build import build_cell
from chitank.check.guard_ring import MIN_GAP_SQUARES, OPEN_SEARCH_UM
from chitank.primitives.guard_ring import GuardRing, ring_rules
from chitank.primitives.pair import Pair
from chitank.primitives.spiral import SquareSpiral

NMOS = Pair("nfet_lvt", 5, 0.15, 32)
PMOS = Pair("pfet_lvt", 5, 0.35, 40)
# part: (cell, offset um)
PARTS = {
    "spiral": (SquareSpiral(2, 15, 2, 150), (0, 0)),
    "nmos": (NMOS, (-60, -95)),
    "pmos": (PMOS, (-10, -95)),
    "tile_ring": (GuardRing("p", 200, 190, gap=True, x0=-115, y0=-105), (0, 0)),
    "tile_ring_closed": (GuardRing("p", 200, 190, gap=False, x0=-115, y0=-105), (0, 0)),
}
GRID_UM = 0.005


def nm(x_um):
    return round(x_um * 1000)


def kit_layer(name):
    """(layer, datatype) of a layer of the kit's gdsii output style, read here."""
    text = tech.magic_tech_path().read_text(errors="replace")
    gds = re.search(r"^style gdsii\s*$(.*?)^style\s", text, re.M | re.S).group(1)
    m = re.search(r"^\s*layer\s+" + name + r"\s[^\n]*\n(?:(?!\s*layer\s)[^\n]*\n)*?\s*calma\s+(\d+)\s+(\d+)",
                  gds, re.M)
    if not m:
        raise tech.KitError(f"no layer {name} with a calma line in the kit's gdsii style")
    return int(m.group(1)), int(m.group(2))


def build_parts(out_dir):
    """Each part's GDS, built by Magic into out_dir."""
    return {name: build_cell(cell, Path(out_dir) / name) for name, (cell, _at) in PARTS.items()}


class Tile:
    """The flat tile being composed, in nm."""

    def __init__(self, gds, names):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("guard_ring_tile")
        for name in names:
            cell, (dx, dy) = PARTS[name]
            src = db.Layout()
            src.read(str(gds[name]))
            t = db.ICplxTrans(db.Trans(nm(dx), nm(dy)))
            for li in src.layer_indexes():
                info = src.get_info(li)
                dst = self.top.shapes(self.ly.layer(info.layer, info.datatype))
                it = src.top_cell().begin_shapes_rec(li)
                while not it.at_end():
                    dst.insert(it.shape(), t * it.trans())
                    it.next()

    def region(self, name):
        return db.Region(self.top.shapes(self.ly.layer(*kit_layer(name)))).merged()

    def put(self, name, region):
        shapes = self.top.shapes(self.ly.layer(*kit_layer(name)))
        shapes.clear()
        shapes.insert(region)

    def erase(self, names, area):
        """Erase area from the layers; a cut (CONT, MCON, VIA1) that area touches goes whole."""
        for name in names:
            r = self.region(name)
            if name in ("CONT", "MCON", "VIA1"):
                self.put(name, r.not_interacting(area))
            else:
                self.put(name, r - area)

    def add(self, name, boxes_um):
        r = self.region(name)
        for b in boxes_um:
            r.insert(db.Box(*(nm(v) for v in b)))
        self.put(name, r.merged())

    def write(self, path):
        self.ly.write(str(path))
        return path


def _ring_um(part):
    """(outer box, inner box) of a part's ring in the tile, um."""
    cell, (dx, dy) = PARTS[part]
    ring = cell if isinstance(cell, GuardRing) else cell.ring()
    shift = lambda b: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)  # noqa: E731
    return shift(ring.outer_box_um()), shift(ring.inner_box_um())


def _frame(part):
    o, i = _ring_um(part)
    return db.Region(db.Box(*(nm(v) for v in o))) - db.Region(db.Box(*(nm(v) for v in i)))


def _implant(part):
    cell = PARTS[part][0]
    return "PSDM" if (cell.kind if isinstance(cell, GuardRing) else cell.ring_kind) == "p" else "NSDM"


def delete_ring(tile, part):
    """Erase a pair's ring: its tap and implant (the frame grown by 0.5 um),
    tap contacts, li, mcon and metal1 on the frame."""
    frame = _frame(part)
    tile.erase(("TAP", _implant(part)), frame.sized(nm(0.5)))
    tile.erase(("CONT", "LI", "MCON", "MET1"), frame)


def slot(tile, part, length_um, side, names=None):
    """Cut the ring's left side (at mid height) or bottom side (at mid width)
    across its whole width, length_um long: on the layers named (default: tap,
    implant, tap contacts, li, mcon and metal1; a cut that the slot touches
    goes whole)."""
    o, i = _ring_um(part)
    if side == "left":
        y = round((o[1] + o[3]) / 2 / GRID_UM) * GRID_UM
        box = (o[0], y, i[0], y + length_um)
    else:
        x = round((o[0] + o[2]) / 2 / GRID_UM) * GRID_UM
        box = (x, o[1], x + length_um, i[1])
    names = names or ("TAP", _implant(part), "CONT", "LI", "MCON", "MET1")
    tile.erase(names, db.Region(db.Box(*(nm(v) for v in box))))
    return box


def bottom_row(tile, part, name):
    """The cuts (CONT or MCON) along the bottom side of a part's ring, left to right."""
    o, i = _ring_um(part)
    side = db.Region(db.Box(nm(o[0]), nm(o[1]), nm(o[2]), nm(i[1])))
    return sorted((p.bbox() for p in (tile.region(name) & side).each()), key=lambda b: b.left)


def drop_cut(tile, part, name, space_um=None):
    """Remove the middle cut of the bottom row; with space_um, move its right
    neighbour left so that the stretch between the cuts either side is space_um."""
    row = bottom_row(tile, part, name)
    k = len(row) // 2
    cuts = [b for j, b in enumerate(row) if j != k]
    if space_um is not None:
        b = row[k + 1]
        x = row[k - 1].right + nm(space_um)
        cuts[k] = db.Box(x, b.bottom, x + b.width(), b.top)
    r = tile.region(name) - db.Region(db.Box(row[0].left, row[0].bottom, row[-1].right, row[0].top))
    for b in cuts:
        r.insert(b)
    tile.put(name, r)


def gap_cuts(tile):
    """The tile ring's top row of tap contacts: the last cut left of the gap's
    middle and the first cut right of it (nm boxes)."""
    o, i = _ring_um("tile_ring")
    xc = nm((i[0] + i[2]) / 2)
    top = [p.bbox() for p in (tile.region("CONT") & db.Region(db.Box(nm(o[0]), nm(i[3]), nm(o[2]),
                                                                    nm(o[3])))).each()]
    left = max((b for b in top if b.right <= xc), key=lambda b: b.right)
    right = min((b for b in top if b.left >= xc), key=lambda b: b.left)
    return left, right


def gap_to(tile, squares):
    """Move the tile ring's two cuts either side of the gap toward it (the
    left one by what the right one is not moved) so that the tap between them
    is squares ring widths long. For 8 squares less one grid step the left cut
    ends 5 nm past where the li.5 enclosure allows, which is no rule of this
    check."""
    left, right = gap_cuts(tile)
    w = nm(PARTS["tile_ring"][0].w_um)
    want = round(squares * w)
    shrink = (right.left - left.right) - want
    move_r = shrink // 2 // nm(GRID_UM) * nm(GRID_UM)
    move_l = shrink - move_r
    r = tile.region("CONT") - db.Region(left) - db.Region(right)
    r.insert(left.moved(move_l, 0))
    r.insert(right.moved(-move_r, 0))
    tile.put("CONT", r)


def open_tile_diffusion(tile, pitch_um):
    """Cut the tile ring's tap (and implant) across the top side at the gap's
    middle, pitch_um wide: the li and metal1 are open there already."""
    o, i = _ring_um("tile_ring")
    xc = round((i[0] + i[2]) / 2 / GRID_UM) * GRID_UM
    tile.erase(("TAP", "PSDM"), db.Region(db.Box(nm(xc), nm(i[3]), nm(xc + pitch_um), nm(o[3]))))


def second_li_gap(tile):
    """Cut the tile ring's li (and the tap contacts under it) across the
    bottom side, 2 um wide, at the middle."""
    o, i = _ring_um("tile_ring")
    xc = round((i[0] + i[2]) / 2 / GRID_UM) * GRID_UM
    tile.erase(("LI", "CONT"), db.Region(db.Box(nm(xc), nm(o[1]), nm(xc + 2), nm(i[1]))))


def met1_gap_apart(tile):
    """Close the tile ring's metal1 gap with a metal1 bar 6 um long over it, and
    open its metal1 (and the mcon under it) across the bottom side instead,
    2 um wide at the middle: the li's gap and the metal1's lie apart."""
    o, i = _ring_um("tile_ring")
    xc = round((i[0] + i[2]) / 2 / GRID_UM) * GRID_UM
    tile.add("MET1", [(xc - 3, i[3], xc + 3, o[3])])
    tile.erase(("MET1", "MCON"), db.Region(db.Box(nm(xc), nm(o[1]), nm(xc + 2), nm(i[1]))))


def not_a_frame(tile):
    """A 1 um square of p+ tap on the outer edge of the tile ring's right side."""
    o, _i = _ring_um("tile_ring")
    y = round((o[1] + o[3]) / 2 / GRID_UM) * GRID_UM
    for name in ("TAP", "PSDM"):
        tile.add(name, [(o[2] - 0.1, y, o[2] + 1, y + 1)])


def plate_over_centre(tile):
    """A 10 um square of metal3 over the spiral's centre (the origin)."""
    tile.add("MET3", [(-5, -5, 5, 5)])


def via_bridge(tile):
    """Bridge the tile ring's metal1 gap on metal2: a via1 on the metal1 either
    side of the gap (3 um from its middle) and a metal2 bar over them."""
    o, i = _ring_um("tile_ring")
    xc = round((i[0] + i[2]) / 2 / GRID_UM) * GRID_UM
    yc = round((i[3] + o[3]) / 2 / GRID_UM) * GRID_UM
    v = 0.075  # half the via1 drawn here, 0.15 um
    vias = [(xc - 3 - v, yc - v, xc - 3 + v, yc + v), (xc + 3 - v, yc - v, xc + 3 + v, yc + v)]
    tile.add("VIA1", vias)
    tile.add("MET2", [(xc - 3 - 0.2, yc - 0.2, xc + 3 + 0.2, yc + 0.2)])


def _pitch_um():
    r = ring_rules()
    return r["licon_um"] + r["licon_space_um"]


def _room_um(name):
    """Room for one more cut: licon.1 + 2 licon.2, or mcon.1 + 2 mcon.2 (the kit's rules)."""
    r = ring_rules()
    return (r["licon_um"] + 2 * r["licon_space_um"] if name == "CONT"
            else r["mcon_um"] + 2 * r["mcon_space_um"])


TILE = ("spiral", "nmos", "pmos", "tile_ring")
# case: (parts, edit)
CASES = {
    "all_present": (TILE, None),
    "nmos_ring_deleted": (TILE, lambda t: delete_ring(t, "nmos")),
    "pmos_ring_deleted": (TILE, lambda t: delete_ring(t, "pmos")),
    "nmos_ring_open_one_pitch": (TILE, lambda t: slot(t, "nmos", _pitch_um(), "left")),
    "nmos_ring_li_open_one_pitch": (TILE, lambda t: slot(t, "nmos", _pitch_um(), "left", ("LI", "CONT", "MCON"))),
    "nmos_ring_met1_open_one_pitch": (TILE, lambda t: slot(t, "nmos", _pitch_um(), "left", ("MET1", "MCON"))),
    "nmos_ring_open_search_limit": (TILE, lambda t: slot(t, "nmos", OPEN_SEARCH_UM, "bottom")),
    "nmos_ring_open_past_search": (TILE, lambda t: slot(t, "nmos", OPEN_SEARCH_UM + GRID_UM, "bottom")),
    "nmos_tap_contact_dropped": (TILE, lambda t: drop_cut(t, "nmos", "CONT")),
    "nmos_tap_contact_dropped_closer": (TILE, lambda t: drop_cut(t, "nmos", "CONT", _room_um("CONT") - GRID_UM)),
    "nmos_mcon_dropped": (TILE, lambda t: drop_cut(t, "nmos", "MCON")),
    "nmos_mcon_dropped_closer": (TILE, lambda t: drop_cut(t, "nmos", "MCON", _room_um("MCON") - GRID_UM)),
    "no_tile_ring": (TILE[:-1], None),
    "tile_metal_closed": (TILE[:-1] + ("tile_ring_closed",), None),
    "tile_diffusion_open": (TILE, lambda t: open_tile_diffusion(t, _pitch_um())),
    "tile_gap_8_squares": (TILE, lambda t: gap_to(t, MIN_GAP_SQUARES)),
    "tile_gap_short": (TILE, lambda t: gap_to(t, MIN_GAP_SQUARES - GRID_UM / PARTS["tile_ring"][0].w_um)),
    "tile_second_li_gap": (TILE, second_li_gap),
    "tile_gap_bridged_on_met2": (TILE, via_bridge),
    "tile_met1_gap_apart": (TILE, met1_gap_apart),
    "tile_ring_not_a_frame": (TILE, not_a_frame),
    "plate_over_centre": (TILE, plate_over_centre),
}


def make(case, gds, out):
    """Write the case's GDS to out, from the parts' GDS (build_parts)."""
    names, edit = CASES[case]
    tile = Tile(gds, names)
    if edit is not None:
        edit(tile)
    return tile.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: {sys.argv[0]} CASE OUT.gds (CASE one of {', '.join(CASES)})")
    with tempfile.TemporaryDirectory() as tmp:
        make(sys.argv[1], build_parts(tmp), sys.argv[2])
