"""chitank.check.shield: the slotted met1 shield under a spiral, checked on GDS.

The spirals are drawn by Magic through chitank.build; each case is the
spiral's GDS with met1 boxes added by KLayout on the kit's met1 GDS layer:
Shield(...).boxes(), and for the faults more boxes over them.
"""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from chitank import tech
from chitank.build import build_cell
from chitank.check.shield import (MAX_FINGER_UM, MIN_COVERAGE, MIN_SLOT_UM, ShieldCheckError,
                                  check_shield, main)
from chitank.primitives.shield import Shield
from chitank.primitives.spiral import SquareSpiral

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SPIRALS = {250: (3, 10, 2, 250), 150: (2, 15, 2, 150)}


@pytest.fixture(scope="module")
def spiral(tmp_path_factory):
    """The square spirals, drawn by Magic with the kit's magicrc."""
    out = tmp_path_factory.mktemp("spiral")
    return {d: build_cell(SquareSpiral(*p), out) for d, p in SPIRALS.items()}


def nm(x_um):
    return round(x_um * 1000)


def um_box(b):
    return db.Box(*(nm(v) for v in b))


def over(src, dst, boxes_um):
    """A copy of the GDS src with met1 boxes (x1, y1, x2, y2) um added to its top cell."""
    ly = db.Layout()
    ly.read(str(src))
    assert ly.dbu == pytest.approx(0.001)
    top = ly.top_cell()
    li = ly.layer(*tech.gds_layers(keys=("met1",))["met1"])
    for b in boxes_um:
        top.shapes(li).insert(um_box(b))
    ly.write(str(dst))
    return dst


def shield_boxes(sh):
    return [b[1:] for b in sh.boxes()]


def fingers(sh, quadrant):
    """The quadrant's fingers, across the fingers' direction in order."""
    fs = [b for q, b in sh.finger_boxes_um() if q == quadrant]
    return sorted(fs, key=lambda b: (b[0], b[1]))


def near(fs, x_um):
    """Index of the finger whose left edge is nearest x_um."""
    return min(range(len(fs)), key=lambda i: abs(fs[i][0] - x_um))


def fill_slots(fs, i, count):
    """Boxes filling count slots right of finger i, from the spine to the shortest
    finger's end (vertical fingers): the fingers and slots become one piece."""
    group = fs[i:i + count + 1]
    if group[0][1] < 0:  # bottom: from the spine up
        y1, y2 = group[0][1], min(b[3] for b in group)
    else:  # top: from the shortest end up to the spine
        y1, y2 = max(b[1] for b in group), group[0][3]
    return [(a[2], y1, b[0], y2) for a, b in zip(group, group[1:])]


def fmt(b):
    return "(" + ", ".join(f"{v:g}" for v in b) + ")"


def box_in(message, what):
    """The (x1, y1, x2, y2) um that message gives after what."""
    m = re.search(re.escape(what) + r"[^(]*\(([-\d., e]+)\)", message)
    assert m, message
    return tuple(float(v) for v in m.group(1).split(","))


# ------------------------------------------------------------ the kit's layer

def test_met1_gds_layer_from_kit():
    assert tech.gds_layers(keys=("met1",)) == {"met1": (68, 20)}
    with pytest.raises(tech.KitError, match="nolayer"):
        tech.gds_layers(keys=("nolayer",))


def test_bounds_are_the_checks_own():
    """Design review R9: absolute bounds, not the generator's parameters."""
    assert (MIN_COVERAGE, MAX_FINGER_UM, MIN_SLOT_UM) == (0.6, 2.0, 0.5)


# ------------------------------------------------------------ slotted and clean

def test_slotted_passes(spiral, tmp_path):
    sh = Shield(250)
    sc = check_shield(over(spiral[250], tmp_path / "slotted.gds", shield_boxes(sh)))
    fp = db.Region(um_box(sh.footprint_um()))
    want = (db.Region([um_box(b) for b in shield_boxes(sh)]).merged() & fp).area() / fp.area()
    assert sc.coverage == pytest.approx(want, abs=1e-12)
    assert 0.7 < sc.coverage < 0.75
    assert sc.widest_piece_um == 1.5
    assert sc.narrowest_slot_um == 0.5
    assert sc.footprint == (-125.0, -125.0, 125.0, 125.0)
    assert sc.centre == (0.0, 0.0)


def test_slotted_passes_150(spiral, tmp_path):
    sc = check_shield(over(spiral[150], tmp_path / "slotted150.gds", shield_boxes(Shield(150))))
    assert 0.7 < sc.coverage < 0.75
    assert (sc.widest_piece_um, sc.narrowest_slot_um) == (1.5, 0.5)
    assert sc.footprint == (-75.0, -75.0, 75.0, 75.0)


def test_footprint_is_the_spirals(spiral, tmp_path):
    """A shield for dout 150 under the spiral of 250: its fingers cover 0.36 of
    the footprint, and its 4 um spine lies inside it."""
    with pytest.raises(ShieldCheckError) as e:
        check_shield(over(spiral[250], tmp_path / "small.gds", shield_boxes(Shield(150))))
    msg = str(e.value)
    assert "coverage 0.3074: met1 covers less than MIN_COVERAGE = 0.6 of the footprint" in msg
    assert "widest piece 4 um: a met1 piece at (-80, -80, 80, 80) um" in msg


# ------------------------------------------------------------ plates and closed slots

def test_solid_plate_fails(spiral, tmp_path):
    plate = Shield(250).footprint_um()
    path = over(spiral[250], tmp_path / "plate.gds", [plate])
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    assert "widest piece 250 um: a met1 piece at (-125, -125, 125, 125) um" in msg
    assert "no slot" in msg
    assert "coverage" not in msg


def test_solid_plate_over_shield_fails(spiral, tmp_path):
    sh = Shield(250)
    path = over(spiral[250], tmp_path / "plate_shield.gds", shield_boxes(sh) + [sh.footprint_um()])
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    assert "widest piece 250 um" in msg
    # the plate joins every finger's end in the margin band: the slots there close
    assert "closed slot" in msg


def test_one_slot_bridged_fails(spiral, tmp_path):
    """A box across two neighbouring bottom fingers at the outer one's inner end
    closes the slot between them (the spine at the other end)."""
    sh = Shield(250)
    fs = fingers(sh, "bottom")
    i = near(fs, -50)
    a, b = fs[i], fs[i + 1]
    assert b[3] > a[3]  # b, nearer the centre, runs further in
    bridge = (a[0], a[3] - sh.finger_um, b[2], a[3])
    path = over(spiral[250], tmp_path / "bridged.gds", shield_boxes(sh) + [bridge])
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    hole = (a[2], -126.0, b[0], a[3] - sh.finger_um)
    assert f"closed slot: 1 hole in the met1 (a slot bridged at both ends), the first at {fmt(hole)} um" in msg
    for other in ("round the spiral's centre", "widest", "narrowest", "coverage"):
        assert other not in msg


def test_loop_round_centre_fails(spiral, tmp_path):
    """A met1 ring of finger width, 100 um across, round the centre inside the footprint."""
    sh = Shield(250)
    ring = [(-50, -50, 50, -48.5), (-50, 48.5, 50, 50), (-50, -48.5, -48.5, 48.5), (48.5, -48.5, 50, 48.5)]
    path = over(spiral[250], tmp_path / "loop.gds", shield_boxes(sh) + ring)
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    assert "loop round the spiral's centre (0, 0) um: met1 closes round a hole at" in msg
    x1, y1, x2, y2 = box_in(msg, "closes round a hole at")
    assert -50 < x1 < 0 < x2 < 50 and -50 < y1 < 0 < y2 < 50
    assert "widest" not in msg and "narrowest" not in msg


def test_ring_alone_fails(spiral, tmp_path):
    """The ring and nothing else: a loop, and too little met1."""
    ring = [(-50, -50, 50, -48.5), (-50, 48.5, 50, 50), (-50, -48.5, -48.5, 48.5), (48.5, -48.5, 50, 48.5)]
    with pytest.raises(ShieldCheckError) as e:
        check_shield(over(spiral[250], tmp_path / "ring.gds", ring))
    msg = str(e.value)
    assert "loop round the spiral's centre (0, 0) um: met1 closes round a hole at (-48.5, -48.5, 48.5, 48.5) um" in msg
    assert "coverage 0.0" in msg and "closed slot" not in msg


def test_spine_closed_fails(spiral, tmp_path):
    """Filling the spine's gap closes the ring round the centre."""
    sh = Shield(250)
    path = over(spiral[250], tmp_path / "closed_spine.gds", shield_boxes(sh) + [sh.gap_box_um()])
    with pytest.raises(ShieldCheckError, match=r"loop round the spiral's centre \(0, 0\) um"):
        check_shield(path)


# ------------------------------------------------------------ just past the bounds

def test_slot_below_minimum_fails(spiral, tmp_path):
    path = over(spiral[250], tmp_path / "s0495.gds", shield_boxes(Shield(250, slot_um=0.495)))
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    assert "narrowest slot 0.495 um at" in msg and "narrower than MIN_SLOT_UM = 0.5 um" in msg
    assert "widest" not in msg and "coverage" not in msg and "hole" not in msg


def test_slot_at_minimum_passes(spiral, tmp_path):
    sc = check_shield(over(spiral[250], tmp_path / "s05.gds", shield_boxes(Shield(250, slot_um=0.5))))
    assert sc.narrowest_slot_um == 0.5


def test_finger_above_maximum_fails(spiral, tmp_path):
    path = over(spiral[250], tmp_path / "f2005.gds", shield_boxes(Shield(250, finger_um=2.005)))
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    assert "widest piece 2.005 um" in msg and "wider than MAX_FINGER_UM = 2 um" in msg
    assert "narrowest" not in msg and "coverage" not in msg and "hole" not in msg


def test_finger_at_maximum_passes(spiral, tmp_path):
    sc = check_shield(over(spiral[250], tmp_path / "f2.gds", shield_boxes(Shield(250, finger_um=2.0))))
    assert sc.widest_piece_um == 2.0


def test_coverage_below_minimum_fails(spiral, tmp_path):
    """Slots of 0.935 um leave 0.5993 of the footprint covered."""
    path = over(spiral[250], tmp_path / "s0935.gds", shield_boxes(Shield(250, slot_um=0.935)))
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    assert "coverage 0.5993: met1 covers less than MIN_COVERAGE = 0.6 of the footprint" in msg
    assert "widest" not in msg and "narrowest" not in msg and "hole" not in msg


def test_coverage_above_minimum_passes(spiral, tmp_path):
    """Slots of 0.93 um, one grid step narrower, cover 0.6005."""
    sc = check_shield(over(spiral[250], tmp_path / "s093.gds", shield_boxes(Shield(250, slot_um=0.93))))
    assert 0.6 < sc.coverage < 0.601
    assert sc.narrowest_slot_um == 0.93


# ------------------------------------------------------------ the worst of two

@pytest.mark.parametrize("two_in", ["bottom", "top"])
def test_widest_of_two(spiral, tmp_path, two_in):
    """One slot filled (fingers and slot 3.5 um wide) in one quadrant, two (5.5 um)
    in the other, both ways round: the 5.5 um piece is named."""
    sh = Shield(250)
    bottom, top = fingers(sh, "bottom"), fingers(sh, "top")
    ib, it = near(bottom, -50), near(top, 50)
    nb, nt = (2, 1) if two_in == "bottom" else (1, 2)
    extra = fill_slots(bottom, ib, nb) + fill_slots(top, it, nt)
    path = over(spiral[250], tmp_path / f"wide_{two_in}.gds", shield_boxes(sh) + extra)
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    fs, i = (bottom, ib) if two_in == "bottom" else (top, it)
    piece = (db.Region([um_box(b) for b in fs[i:i + 3] + fill_slots(fs, i, 2)]).merged()
             & db.Region(um_box(sh.footprint_um()))).bbox()
    where = tuple(v / 1000 for v in (piece.left, piece.bottom, piece.right, piece.top))
    assert f"widest piece 5.5 um: a met1 piece at {fmt(where)} um under the footprint" in msg
    assert "(2 such pieces)" in msg
    assert "narrowest" not in msg and "hole" not in msg


@pytest.mark.parametrize("narrower_in", ["bottom", "top"])
def test_narrowest_of_two(spiral, tmp_path, narrower_in):
    """A 0.1 um strip on a finger's side leaves a 0.4 um slot over 10 um in one
    quadrant, a 0.05 um strip a 0.45 um slot in the other, both ways round: the
    0.4 um slot is named, where it is."""
    sh = Shield(250)
    bottom, top = fingers(sh, "bottom"), fingers(sh, "top")
    fb, ft = bottom[near(bottom, -50)], top[near(top, 50)]
    wb, wt = (0.1, 0.05) if narrower_in == "bottom" else (0.05, 0.1)
    strips = [(fb[2], -100, fb[2] + wb, -90), (ft[2], 90, ft[2] + wt, 100)]
    path = over(spiral[250], tmp_path / f"narrow_{narrower_in}.gds", shield_boxes(sh) + strips)
    with pytest.raises(ShieldCheckError) as e:
        check_shield(path)
    msg = str(e.value)
    assert "narrowest slot 0.4 um at" in msg
    x1, y1, x2, y2 = box_in(msg, "narrowest slot 0.4 um at")
    f = fb if narrower_in == "bottom" else ft
    ys = (-100, -90) if narrower_in == "bottom" else (90, 100)
    assert (x1, x2) == pytest.approx((f[2] + 0.1, f[2] + 0.5))
    # found at one nm over 0.4 um: the neighbour's edge reaches 0.03 um past the strip's ends
    assert ys[0] - 0.03 <= y1 < y2 <= ys[1] + 0.03
    assert "widest" not in msg and "hole" not in msg and "coverage" not in msg


# ------------------------------------------------------------ what it can't read

def test_no_shield(spiral):
    with pytest.raises(ShieldCheckError, match=r"no shield: no met1 \(68/20\) under the spiral's "
                                               r"footprint \(-125, -125, 125, 125\) um"):
        check_shield(spiral[250])


def test_met1_outside_footprint_only(spiral, tmp_path):
    sh = Shield(250)
    path = over(spiral[250], tmp_path / "spine_only.gds", sh.spine_boxes_um())
    with pytest.raises(ShieldCheckError, match="no shield: no met1"):
        check_shield(path)


def test_no_spiral(tmp_path):
    """The shield alone, drawn by Magic: no spiral, so no footprint."""
    gds = build_cell(Shield(150), tmp_path)
    with pytest.raises(ShieldCheckError, match="no spiral read back, so no footprint: .*no marker"):
        check_shield(gds)


def test_missing_file(tmp_path):
    with pytest.raises(ShieldCheckError, match="no such GDS file"):
        check_shield(tmp_path / "absent.gds")


def test_not_gds():
    path = CASES / "shield_not_gds.txt"
    assert path.read_text().startswith("# not a GDS file")
    with pytest.raises(ShieldCheckError, match="not a GDSII stream file"):
        check_shield(path)


def test_truncated_gds(spiral, tmp_path):
    path = tmp_path / "cut.gds"
    path.write_bytes(spiral[250].read_bytes()[:300])
    with pytest.raises(ShieldCheckError, match="can't read"):
        check_shield(path)


# ------------------------------------------------------------ the command

def test_cli_prints_figures(spiral, tmp_path, capsys):
    path = over(spiral[250], tmp_path / "slotted.gds", shield_boxes(Shield(250)))
    assert main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    for line in ("coverage = 0.7348", "widest_piece_um = 1.5", "narrowest_slot_um = 0.5"):
        assert line in out
    assert out[-1].startswith("chitank.check.shield: PASS")


def test_cli_fails(spiral, tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out
    path = over(spiral[250], tmp_path / "plate.gds", [Shield(250).footprint_um()])
    assert main([str(path)]) == 1
    assert "widest piece 250 um" in capsys.readouterr().out


def test_cli_module_runs(spiral, tmp_path):
    path = over(spiral[250], tmp_path / "s0495.gds", shield_boxes(Shield(250, slot_um=0.495)))
    res = subprocess.run([sys.executable, "-m", "chitank.check.shield", str(path)],
                         capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert res.returncode == 1
    assert "narrowest slot 0.495 um" in res.stdout


def test_octagon_over_the_shield_passes(tmp_path):
    """The generator's own octagon over its shield, drawn by Magic."""
    from chitank.build import build_cell
    from chitank.check.shield import check_shield
    from chitank.primitives.spiral import OctagonSpiral
    gds = build_cell(OctagonSpiral(3, 10, 2, 250, shield="met1"), tmp_path)
    sc = check_shield(gds)
    assert sc.coverage > 0.6 and sc.widest_piece_um <= 2.0 and sc.narrowest_slot_um >= 0.5
