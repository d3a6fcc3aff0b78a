"""chitank.check.guard_ring: the rings derived from a built GDS's devices and
the loops round a spiral (design review R5; second review, case 1).

Every cell is built by Magic (chitank.build.build_cell) into pytest's tmp
folders: the library's cells (designs/primitives/cells.toml) and one cell of
each primitive registered in chitank.cells that the library builds none of
(tests/cases/guard_ring_registered.toml) must pass. The check cases are tiles
composed by tests/cases/guard_ring_tile.py from the generators' GDS, one edit
each; the expected messages name the group or ring that the clean tile's own
check reports, and the boxes that the case script cut.
"""
import gc
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from chitank import cells, tech
from chitank.build import build_cell
from chitank.check.guard_ring import (MIN_GAP_SQUARES, OPEN_SEARCH_UM, GuardRingCheckError, _read, check,
                                      main)
from chitank.primitives.guard_ring import GuardRing, ring_rules
from chitank.primitives.vco_bias import PFETS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = cells.load(ROOT / "designs" / "primitives" / "cells.toml")
REGISTERED = cells.load(CASES / "guard_ring_registered.toml")
VCO = cells.load(ROOT / "designs" / "vco" / "cells.toml")
ALL = {c.name: c for c in LIBRARY + REGISTERED + VCO}


def _case_script():
    spec = importlib.util.spec_from_file_location("guard_ring_tile", CASES / "guard_ring_tile.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


TILE = _case_script()


def fmt(b):
    return "(" + ", ".join(f"{v:g}" for v in b) + ")"


def test_bounds_are_the_checks_own():
    """Second review, case 1: 8 squares; the open/missing bound is the check's own."""
    assert (MIN_GAP_SQUARES, OPEN_SEARCH_UM) == (8, 5.0)


# ---------------------------------------------------------------- the library

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    return {name: build_cell(cell, out) for name, cell in ALL.items()}


def test_every_registered_primitive_has_a_cell():
    assert {c.primitive for c in ALL.values()} == set(cells.PRIMITIVES)


def expected_kinds(cell):
    """The device groups that the cell's generator draws."""
    if cell.primitive in ("mos", "pair", "mirror", "tile"):
        kind = cell.pair.type if cell.primitive == "tile" else cell.type
        return ["NMOS" if kind.startswith("nfet") else "PMOS"]
    if cell.primitive == "mim_bank":
        return ["NMOS"] * (2 ** cell.bits - 1)  # one switch per unit
    if cell.primitive == "varactor":
        return ["varactor"]
    if cell.primitive == "vco_bias":
        return ["NMOS"] * (len(cell.mos) - len(PFETS) + 1) + ["PMOS"] * len(PFETS)
    if cell.primitive == "vco_tail":
        return ["PMOS"]
    return []


@pytest.mark.parametrize("name", list(ALL))
def test_library_cell_passes(built, name):
    cell = ALL[name]
    res = check(built[name])
    assert res.errors == []
    assert sorted(g[0] for g in res.groups) == expected_kinds(cell)
    assert all(ring is not None for *_g, ring in res.groups)
    tile = cell.primitive == "tile"
    assert len(res.spirals) == (1 if cell.primitive.startswith("spiral") or tile else 0)
    if tile:  # the tile ring's gap: at least MIN_GAP_SQUARES squares of p+ between the last contacts
        assert res.gap_squares and min(res.gap_squares) >= MIN_GAP_SQUARES
    else:
        assert res.gap_squares == []


# ---------------------------------------------------------------- the tile cases

@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    return TILE.build_parts(tmp_path_factory.mktemp("parts"))


@pytest.fixture(scope="module")
def tile(parts, tmp_path_factory):
    out = tmp_path_factory.mktemp("tiles")
    return lambda case: TILE.make(case, parts, out / f"{case}.gds")


@pytest.fixture(scope="module")
def clean(tile):
    return check(tile("all_present"))


def group(res, kind):
    (g,) = [g for g in res.groups if g[0] == kind]
    return g


def label(res, kind):
    _k, n, box, _ring = group(res, kind)
    return f"{kind} group of {n} gates at {fmt(box)} um"


def ring_box(part):
    return fmt(TILE._ring_um(part)[0])


def test_all_rings_present_passes(clean, parts):
    assert clean.errors == []
    assert [g[0] for g in clean.groups] == ["NMOS", "PMOS"]
    # the rings found are the pairs' rings, and the tile ring is neither's
    assert group(clean, "NMOS")[3] == TILE._ring_um("nmos")[0]
    assert group(clean, "PMOS")[3] == TILE._ring_um("pmos")[0]
    assert clean.spirals == [(0.0, 0.0)]
    # the squares between the cuts as Magic wrote them, measured here
    left, right = TILE.gap_cuts(TILE.Tile(parts, TILE.TILE))
    w_nm = round(TILE.PARTS["tile_ring"][0].w_um * 1000)
    assert clean.gap_squares == [pytest.approx((right.left - left.right) / w_nm, abs=1e-4)]
    assert clean.gap_squares[0] > MIN_GAP_SQUARES


@pytest.mark.parametrize("case, kind, word", [("nmos_ring_deleted", "NMOS", "p+"), ("pmos_ring_deleted", "PMOS", "n+")])
def test_ring_deleted_fails(tile, clean, case, kind, word):
    res = check(tile(case))
    assert len(res.errors) == 1
    assert res.errors[0].startswith(f"no {word} ring round the {label(clean, kind)}: ")
    assert ("the tile ring is not a device's own ring" in res.errors[0]) == (kind == "NMOS")
    assert group(res, kind)[3] is None


def left_slot_um():
    """The box that the case script cuts across the NMOS ring's left side: one
    contact pitch (licon.1 + licon.2) tall at mid height."""
    r = ring_rules()
    o, i = TILE._ring_um("nmos")
    y = round((o[1] + o[3]) / 2 / TILE.GRID_UM) * TILE.GRID_UM
    return (o[0], y, i[0], round(y + r["licon_um"] + r["licon_space_um"], 3))


def test_ring_open_by_one_contact_pitch_fails(tile, clean):
    (err,) = check(tile("nmos_ring_open_one_pitch")).errors
    assert err == (f"the p+ ring {ring_box('nmos')} um round the {label(clean, 'NMOS')} is open: its p+ diffusion "
                   f"is broken at {fmt(left_slot_um())} um")


@pytest.mark.parametrize("case, word", [("nmos_ring_li_open_one_pitch", "li"),
                                        ("nmos_ring_met1_open_one_pitch", "metal1")])
def test_ring_conductor_open_by_one_contact_pitch_fails(tile, clean, case, word):
    (err,) = check(tile(case)).errors
    assert err.startswith(f"the p+ ring {ring_box('nmos')} um round the {label(clean, 'NMOS')} is open: its {word} "
                          f"is broken at {fmt(left_slot_um())} um")


def test_open_search_limit(tile, clean):
    """A break of OPEN_SEARCH_UM is reported open and where; one grid step more, missing."""
    o, i = TILE._ring_um("nmos")
    x = round((o[0] + o[2]) / 2 / TILE.GRID_UM) * TILE.GRID_UM
    (err,) = check(tile("nmos_ring_open_search_limit")).errors
    assert err.endswith(f"is open: its p+ diffusion is broken at {fmt((x, o[1], x + OPEN_SEARCH_UM, i[1]))} um")
    (err,) = check(tile("nmos_ring_open_past_search")).errors
    assert err.startswith(f"no p+ ring round the {label(clean, 'NMOS')}: ")


@pytest.mark.parametrize("name, word, room", [("CONT", "tap contact", "licon"), ("MCON", "mcon", "mcon")])
def test_cut_dropped_fails_and_one_step_closer_passes(tile, clean, name, word, room):
    r = ring_rules()
    room_um = r[f"{room}_um"] + 2 * r[f"{room}_space_um"]
    (err,) = check(tile(f"nmos_{'tap_contact' if name == 'CONT' else 'mcon'}_dropped")).errors
    m = re.fullmatch(rf"the p\+ ring {re.escape(ring_box('nmos'))} um round the {re.escape(label(clean, 'NMOS'))} "
                     rf"is open: its {word}s leave room for one more {word} \({room_um:g} um or more between "
                     r"neighbours\) at \(([-\d., ]+)\) um", err)
    assert m, err
    x1, y1, x2, y2 = (float(v) for v in m.group(1).split(","))
    assert x2 - x1 == pytest.approx(room_um, abs=1e-9)  # from cut to cut, at the ring's bottom side
    assert (y1, y2) == (TILE._ring_um("nmos")[0][1], TILE._ring_um("nmos")[1][1])
    res = check(tile(f"nmos_{'tap_contact' if name == 'CONT' else 'mcon'}_dropped_closer"))
    assert res.errors == []


def test_no_tile_ring_fails(tile):
    (err,) = check(tile("no_tile_ring")).errors
    assert err.startswith("no p+ ring round the tile's devices and spirals at ")


def test_tile_metal_closed_is_a_loop(tile):
    errors = check(tile("tile_metal_closed")).errors
    where = f"the tile's p+ ring {ring_box('tile_ring')} um"
    assert errors[:2] == [f"{where}: its {w} is closed round the tile, a shorted turn round the spiral; it must "
                          "carry one gap" for w in ("li", "metal1")]
    assert len(errors) == 3
    assert errors[2].startswith("a closed loop of li, met1, mcon round the spiral's centre (0, 0) um: it crosses "
                                "the line east of the centre on met1 at x = ")
    assert f"its conductors span {ring_box('tile_ring')} um" in errors[2]


def test_tile_diffusion_open_fails(tile):
    o, i = TILE._ring_um("tile_ring")
    x = round((i[0] + i[2]) / 2 / TILE.GRID_UM) * TILE.GRID_UM
    r = ring_rules()
    (err,) = check(tile("tile_diffusion_open")).errors
    assert err.startswith(f"the tile's p+ ring {ring_box('tile_ring')} um round the tile's devices and spirals at ")
    assert err.endswith(f"is open: its p+ diffusion is broken at "
                        f"{fmt((x, i[3], round(x + r['licon_um'] + r['licon_space_um'], 3), o[3]))} um")


def test_tile_gap_of_8_squares_passes(tile):
    res = check(tile("tile_gap_8_squares"))
    assert res.errors == []
    assert res.gap_squares == [8.0]


def test_tile_gap_one_step_short_fails(tile, parts):
    w_nm = round(TILE.PARTS["tile_ring"][0].w_um * 1000)
    squares = (8 * w_nm - 5) / w_nm
    (err,) = check(tile("tile_gap_short")).errors
    assert err.startswith(f"the tile's p+ ring {ring_box('tile_ring')} um: {squares:.4f} squares of p+ between the "
                          "last tap contacts either side of its gap, at ")
    assert err.endswith("fewer than MIN_GAP_SQUARES = 8 (second review, case 1)")


def test_tile_second_li_gap_fails(tile):
    (err,) = check(tile("tile_second_li_gap")).errors
    assert err.startswith(f"the tile's p+ ring {ring_box('tile_ring')} um: its li carries 2 gaps, at ")


def test_tile_gap_bridged_on_met2_is_a_loop(tile):
    (err,) = check(tile("tile_gap_bridged_on_met2")).errors
    assert err.startswith("a closed loop of li, met1, met2, mcon, via1 round the spiral's centre (0, 0) um")


def test_plate_over_the_centre_is_a_loop(tile):
    (err,) = check(tile("plate_over_centre")).errors
    assert err == ("a closed loop of met3 round the spiral's centre (0, 0) um: it crosses the line east of the "
                   "centre on met3 at x = 2.501 um, its conductors span (-5, -5, 5, 5) um; the induced current "
                   "flows round it")


def test_tile_met1_gap_apart_from_li_gap_fails(tile):
    """li open at the top, metal1 at the bottom: joined by mcon they close round the spiral."""
    o, i = TILE._ring_um("tile_ring")
    x = round((i[0] + i[2]) / 2 / TILE.GRID_UM) * TILE.GRID_UM
    errors = check(tile("tile_met1_gap_apart")).errors
    assert errors[0] == (f"the tile's p+ ring {ring_box('tile_ring')} um is open: its metal1 is broken at "
                         f"{fmt((x, o[1], x + 2, i[1]))} um")
    assert errors[1].startswith(f"the tile's p+ ring {ring_box('tile_ring')} um is open: its mcons leave room")
    assert errors[2].startswith("a closed loop of li, met1, mcon round the spiral's centre (0, 0) um")
    assert len(errors) == 3


def test_tile_ring_not_a_frame_fails(tile):
    (err,) = check(tile("tile_ring_not_a_frame")).errors
    assert err.endswith("is not a rectangular frame: its gap can't be measured")


# ---------------------------------------------------------------- refusals

def test_not_a_gds_refused():
    with pytest.raises(GuardRingCheckError, match="not a GDSII stream file"):
        check(CASES / "guard_ring_not_gds.txt")


def test_missing_file_refused(tmp_path):
    with pytest.raises(GuardRingCheckError, match="no such GDS file"):
        check(tmp_path / "none.gds")


def test_truncated_gds_refused(built, tmp_path):
    data = Path(built[LIBRARY[0].name]).read_bytes()
    cut = tmp_path / "truncated.gds"
    cut.write_bytes(data[:len(data) // 2])
    with pytest.raises(GuardRingCheckError, match="KLayout can't read the GDS file"):
        check(cut)


def test_no_device_refused(tmp_path):
    gds = build_cell(GuardRing("p", 10, 6), tmp_path)
    with pytest.raises(GuardRingCheckError, match="no device"):
        check(gds)


def kit_gds_layers():
    """Every (layer, datatype) of the kit's gdsii output style, read here."""
    text = tech.magic_tech_path().read_text(errors="replace")
    gds = re.search(r"^style gdsii\s*$(.*?)^style\s", text, re.M | re.S).group(1)
    return {(int(a), int(b)) for a, b in re.findall(r"^\s*calma\s+(\d+)\s+(\d+)", gds, re.M)}


def test_unknown_layer_refused(built, tmp_path):
    known = kit_gds_layers()
    layer = next((n, 0) for n in range(1, 256) if (n, 0) not in known)
    ly = db.Layout()
    ly.read(str(built[[c.name for c in LIBRARY if c.primitive == "pair"][0]]))
    ly.top_cell().shapes(ly.layer(*layer)).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(tmp_path / "unknown.gds"))
    with pytest.raises(GuardRingCheckError, match=rf"unknown layer {layer[0]}/0\b"):
        check(tmp_path / "unknown.gds")


def test_no_kit_fails(built, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    assert main([str(built[LIBRARY[0].name])]) == 1
    assert capsys.readouterr().out.startswith("chitank.check.guard_ring: FAIL: ")


# ---------------------------------------------------------------- the command

def run(gds):
    return subprocess.run([sys.executable, "-m", "chitank.check.guard_ring", str(gds)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_passes_and_fails(tile, clean):
    ok = run(tile("all_present"))
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert ok.stdout.splitlines()[-1].startswith("chitank.check.guard_ring: PASS: ")
    bad = run(tile("nmos_ring_deleted"))
    assert bad.returncode == 1
    lines = bad.stdout.splitlines()
    assert f"error: no p+ ring round the {label(clean, 'NMOS')}: " in bad.stdout
    assert lines[-1].endswith(": 1 error") and "FAIL" in lines[-1]
    refused = run(CASES / "guard_ring_not_gds.txt")
    assert refused.returncode == 1 and "FAIL" in refused.stdout



def test_layers_outlive_the_layout_they_were_read_from(built):
    """Each layer is copied out of the GDS's Layout before merging: KLayout
    0.30.8's merged() of a layer with one polygon (the tile's DIFF, NSDM, MET4
    and MET5RES) kept drawing from the Layout and read empty once _read had
    returned."""
    (name,) = [n for n, c in ALL.items() if c.primitive == "tile"]
    regions, _dbu, _layers = _read(Path(built[name]))
    gc.collect()
    assert all(regions[key].count() == 1 for key in ("DIFF", "NSDM", "MET4", "MET5RES")), \
        {key: regions[key].count() for key in regions}
