"""The shield check: a built GDS's met1 under the spiral is a slotted shield.

Design review R9 (docs/review.md, review table, row R9): a plate or a shield
whose slots are bridged must fail. The spiral is read back with
chitank.check.spiral.read_back; its footprint is the square of its outer
extent, the bounding box of its turns' centrelines grown by w/2, and the
centre is the footprint's middle. Under the footprint (met1 AND footprint):

- coverage, the met1 area over the footprint's area, at least MIN_COVERAGE;
- no met1 piece wider than MAX_FINGER_UM: a piece whose narrow dimension
  exceeds it survives a shrink by half of it (db.Region sizing);
- every slot at least MIN_SLOT_UM wide all round (KLayout space_check, which
  sees the spaces between pieces and the notches of one piece alike).

Over the whole shield (met1 inside and outside the footprint), no merged met1
polygon has a hole: a hole is a closed loop of conductor, a slot bridged at
both ends or a ring round the spiral's centre, round which the induced
current flows (Through-Silicon-Via Inductor: Is It Real or Just a Fantasy?,
Sec. 1.3.2: the slots are there to cut that current).

The bounds are the check's own, not the generator's parameters, so that a
shield drawn with bad parameters fails as a plate does:

    python3 -m chitank.check.shield GDS
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from chitank import tech
from chitank.check.spiral import GDS_HEADER, SpiralCheckError, read_back

# At least this fraction of the footprint is met1: the shield has to stand
# between the spiral and the substrate over most of its area to end the field
# on ground; Shield's defaults (1.5 um fingers, 0.5 um slots) cover about 0.73.
MIN_COVERAGE = 0.6
# No met1 piece under the footprint wider than this, um: the induced loop
# current within one finger grows with its width; the widest finger that
# Shield's default pattern draws is 1.5 um, and a plate is tens of um.
MAX_FINGER_UM = 2.0
# Every slot at least this wide, um: a slot must cut the induced current, and
# Shield's default slot is 0.5 um (well over the met1 spacing rule met1.2).
MIN_SLOT_UM = 0.5


class ShieldCheckError(ValueError):
    """A GDS that has no spiral, no shield, or a shield that fails a bound."""


@dataclass
class ShieldCheck:
    """The figures of a shield that passes; lengths in um."""
    coverage: float  # met1 area under the footprint / the footprint's area
    widest_piece_um: float  # the widest met1 piece under the footprint, across its narrow dimension
    narrowest_slot_um: float  # the narrowest space between met1 edges under the footprint
    footprint: tuple  # (x1, y1, x2, y2) um, the spiral's outer extent
    centre: tuple  # (x, y) um, the footprint's middle
    gds_path: str = ""


def _load(path):
    """The layout and its one top cell; ShieldCheckError if it can't be read as GDS."""
    if not path.exists():
        raise ShieldCheckError(f"{path}: no such GDS file")
    try:
        with path.open("rb") as f:
            head = f.read(4)
    except OSError as e:
        raise ShieldCheckError(f"{path}: the GDS file can't be read ({e.strerror or e})") from None
    if head != GDS_HEADER:
        raise ShieldCheckError(f"{path}: not a GDSII stream file (it does not begin with "
                               "a GDSII HEADER record), unreadable as GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise ShieldCheckError(f"{path}: KLayout can't read the GDS file: {e}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ShieldCheckError(f"{path}: {len(tops)} top cells; the check reads one")
    return layout, tops[0]


def _box_um(b, dbu):
    return tuple(round(v * dbu, 6) for v in (b.left, b.bottom, b.right, b.top))


def _fmt_box(b_um):
    return "(" + ", ".join(f"{v:g}" for v in b_um) + ")"


def widest_piece_dbu(region):
    """(width, piece) of the widest piece of a merged region, database units:
    the width is the largest narrow dimension, found as the largest shrink that
    leaves something; the piece is one that survives it. (0, None) when empty."""
    if region.is_empty():
        return 0, None
    # doubled, a piece W wide survives a shrink by d exactly when d < W
    r2 = region.transformed(db.ICplxTrans(2.0))
    b = region.bbox()
    lo, hi = 0, max(b.width(), b.height()) + 1  # lo survives, hi does not
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if r2.sized(-mid).is_empty():
            hi = mid
        else:
            lo = mid
    piece = next(iter(r2.interacting(r2.sized(-lo)).each()))
    return lo + 1, piece.transformed(db.ICplxTrans(0.5))


def narrowest_slot_dbu(region, up_to_dbu):
    """(distance, edge pair) of the narrowest space between the region's edges,
    database units, looked for up to up_to_dbu; (None, None) when none is nearer.
    The edge pair is one found by a check at one unit over the distance, so that
    its box is where the narrowest space is."""
    probe = max(1, round(up_to_dbu / 64))
    while True:
        pairs = list(region.space_check(probe).each())
        if pairs:
            d = min(ep.distance() for ep in pairs)
            near = [ep for ep in region.space_check(d + 1).each() if ep.distance() == d]
            best = min(near, key=lambda ep: (ep.bbox().left, ep.bbox().bottom))
            return d, best
        if probe >= up_to_dbu:
            return None, None
        probe = min(2 * probe, up_to_dbu)


def check_shield(gds_path):
    """The shield under the spiral in gds_path as a ShieldCheck; ShieldCheckError
    when the file, the spiral or the shield can't be read, or a bound fails."""
    path = Path(gds_path)
    layout, top = _load(path)
    dbu = layout.dbu  # um per database unit
    try:
        rb = read_back(path)
    except SpiralCheckError as e:
        raise ShieldCheckError(f"{path}: no spiral read back, so no footprint: {e}") from None
    turns = [s for s in rb.segments if s.role == "turn"]
    xs = [p[0] for s in turns for p in (s.start, s.end)]
    ys = [p[1] for s in turns for p in (s.start, s.end)]
    h = rb.w_um / 2
    fp_um = (min(xs) - h, min(ys) - h, max(xs) + h, max(ys) + h)
    centre_um = ((fp_um[0] + fp_um[2]) / 2, (fp_um[1] + fp_um[3]) / 2)
    fp_box = db.Box(*(round(v / dbu) for v in fp_um))
    footprint = db.Region(fp_box)
    centre = db.Point(round(centre_um[0] / dbu), round(centre_um[1] / dbu))

    ml, md = tech.gds_layers(keys=("met1",))["met1"]
    li = layout.find_layer(ml, md)
    met1 = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
    met1.merge()
    under = (met1 & footprint).merged()
    if under.is_empty():
        raise ShieldCheckError(f"{path}: no shield: no met1 ({ml}/{md}) under the spiral's "
                               f"footprint {_fmt_box(fp_um)} um")

    coverage = under.area() / footprint.area()
    width, piece = widest_piece_dbu(under)
    side = max(fp_box.width(), fp_box.height())
    slot, pair = narrowest_slot_dbu(under, side)

    faults = []
    if coverage < MIN_COVERAGE:
        faults.append(f"coverage {coverage:.4f}: met1 covers less than MIN_COVERAGE = "
                      f"{MIN_COVERAGE:g} of the footprint")
    if not under.sized(-round(MAX_FINGER_UM / 2 / dbu)).is_empty():
        wide = under.sized(-round(MAX_FINGER_UM / 2 / dbu))
        count = under.interacting(wide).count()
        faults.append(f"widest piece {width * dbu:g} um: a met1 piece at "
                      f"{_fmt_box(_box_um(piece.bbox(), dbu))} um under the footprint is wider than "
                      f"MAX_FINGER_UM = {MAX_FINGER_UM:g} um ({count} such piece"
                      f"{'s' if count > 1 else ''}); the induced current loops within it")
    if slot is None:
        faults.append(f"no slot: no two met1 edges under the footprint are nearer than its "
                      f"side {side * dbu:g} um, the met1 there is unslotted")
    elif slot < round(MIN_SLOT_UM / dbu):
        faults.append(f"narrowest slot {slot * dbu:g} um at {_fmt_box(_box_um(pair.bbox(), dbu))} "
                      f"um under the footprint: narrower than MIN_SLOT_UM = {MIN_SLOT_UM:g} um")

    loops, closed = [], []
    for poly in met1.each():
        for k in range(poly.holes()):
            hole = db.Polygon(list(poly.each_point_hole(k)))
            (loops if hole.inside(centre) else closed).append(hole)
    for hole in loops:
        faults.append(f"loop round the spiral's centre ({centre_um[0]:g}, {centre_um[1]:g}) um: "
                      f"met1 closes round a hole at {_fmt_box(_box_um(hole.bbox(), dbu))} um, and "
                      "the induced current flows round it")
    if closed:
        first = min(closed, key=lambda p: (p.bbox().left, p.bbox().bottom))
        faults.append(f"closed slot: {len(closed)} hole{'s' if len(closed) > 1 else ''} in the met1 "
                      f"(a slot bridged at both ends), the first at "
                      f"{_fmt_box(_box_um(first.bbox(), dbu))} um; the induced current flows round it")
    if faults:
        raise ShieldCheckError(f"{path}: " + "; ".join(faults))
    return ShieldCheck(coverage=coverage, widest_piece_um=round(width * dbu, 6),
                       narrowest_slot_um=round(slot * dbu, 6), footprint=fp_um,
                       centre=centre_um, gds_path=str(path))


def report(sc):
    return "\n".join([
        f"gds = {sc.gds_path}",
        f"footprint_um = {_fmt_box(sc.footprint)}",
        f"centre_um = ({sc.centre[0]:g}, {sc.centre[1]:g})",
        f"coverage = {sc.coverage:.4f}",
        f"widest_piece_um = {sc.widest_piece_um:g}",
        f"narrowest_slot_um = {sc.narrowest_slot_um:g}",
    ])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m chitank.check.shield",
                                 description="Check the slotted met1 shield under a built spiral's GDS.")
    ap.add_argument("gds")
    args = ap.parse_args(argv)
    try:
        sc = check_shield(args.gds)
    except (ShieldCheckError, tech.KitError) as e:
        print(f"chitank.check.shield: FAIL: {e}")
        return 1
    print(report(sc))
    print(f"chitank.check.shield: PASS: coverage >= {MIN_COVERAGE:g}, pieces <= {MAX_FINGER_UM:g} um, "
          f"slots >= {MIN_SLOT_UM:g} um, no hole")
    return 0


if __name__ == "__main__":
    sys.exit(main())
