"""chitank.primitives.pnp: the kit's emitter sizes and extract lines as read,
the refusals just past each rule (a size the kit does not model, off the
grid, a count that is no common-centroid square), garbled parameters and
another kit, the common-centroid geometry and the drawn spacings, and what
Magic makes of built cells: the devices it extracts (1 and 8, the kit's
model, collector base emitter) and its full DRC."""
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from chitank import tech
from chitank.build import build_cell, run_magic
from chitank.cells import CellsError, load
from chitank.primitives import ParameterError
from chitank.primitives import pnp
from chitank.primitives.pnp import Pnp, PnpGroup, model_sizes_um, pnp_rules

STEP_UM = 0.005
SIZES = sorted(model_sizes_um())          # the kit's emitter sizes, read by the module under test


def nm(x_um):
    return round(x_um * 1000)


def region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r.merged()


# ---------------------------------------------------------------- the kit's device

def test_sizes_are_the_subcircuits_that_signoff_simulates():
    """The sizes read from the ngspice library's model files are the
    pnp_05v5_W<w>L<l> subcircuits of the kit's combined model file, which
    signoff's header includes."""
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "continuous" / "models_bjt.spice"
    text = path.read_text()
    base = pnp.base_model()
    names = set(re.findall(r"^\.subckt\s+(" + re.escape(base) + r"_W\w+?L\w+?)\s", text, re.M))
    assert names and names == set(model_sizes_um().values())
    for (w, l), name in model_sizes_um().items():
        assert name.endswith(f"_W{w:.2f}L{l:.2f}".replace(".", "p"))


def test_extract_lines_from_the_tech_file():
    lines = pnp.extraction_lines()
    assert {c for c, *_ in lines} == {"msubcircuit"}
    terms, sub = pnp.terminals()
    assert terms == "*pdiff"                   # the emitter
    assert "pwell" in sub.split(",")           # the collector: the substrate
    assert pnp.base_model() not in pnp.area_windows_um2()


@pytest.mark.parametrize("size", SIZES)
def test_each_size_in_its_extract_window(size):
    w, l = size
    name = pnp.model_for(w, l)
    lo, hi = pnp.area_windows_um2()[name]
    assert lo < w * l < hi


def test_rules_read_from_the_tech_file():
    r = pnp_rules()
    for key in ("pdiff_licon_enc_um", "pdiff_licon_enc_dir_um", "li_licon_enc_dir_um", "nwell_pdiff_enc_um",
                "psd_nwell_space_um", "nwell_space_um", "via1_um", "met2_width_um", "met1_wide_width_um",
                "met1_wide_space_um", "met2_wide_space_um"):
        assert r[key] > 0, key


def test_a_window_that_misses_the_area_is_a_kit_error(tmp_path, monkeypatch):
    """A made-up tech file whose window for the large size misses its area."""
    w, l = SIZES[-1]
    name = model_sizes_um()[(w, l)]
    text = tech.magic_tech_path().read_text(errors="replace")
    lo, hi = pnp.area_windows_um2()[name]
    moved = re.sub(r"(" + re.escape(name) + r"\s.*?)a1>" + f"{lo:g}" + r"\s+a1<" + f"{hi:g}",
                   lambda m: m.group(1) + f"a1>{hi + 1:g} a1<{hi + 2:g}", text, flags=re.S)
    assert moved != text
    made_up = tmp_path / "made_up.tech"
    made_up.write_text(moved)
    windows = pnp.area_windows_um2(str(made_up))
    monkeypatch.setattr(pnp, "area_windows_um2", lambda tech_path=None: windows)
    with pytest.raises(tech.KitError, match="outside the extract window"):
        PnpGroup(w, l)


def test_a_library_with_no_pnp_model_is_a_kit_error(tmp_path):
    lib = tmp_path / "all.spice"
    lib.write_text('* made-up library\n.include "models_none.spice"\n')
    with pytest.raises(tech.KitError, match="no subcircuit"):
        model_sizes_um(str(lib))


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("size", SIZES)
def test_one_step_past_each_size_refused(size):
    w, l = size
    for bad in ((w + STEP_UM, l), (w - STEP_UM, l), (w, l + STEP_UM), (w, l - STEP_UM)):
        with pytest.raises(ParameterError, match="not a size that the kit models"):
            PnpGroup(round(bad[0], 3), round(bad[1], 3))
    PnpGroup(w, l)
    Pnp(w, l)


def test_off_grid_refused():
    w, l = SIZES[0]
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        Pnp(w + 0.0025, l)


@pytest.mark.parametrize("field, bad", [("w", "0.68"), ("w", True), ("w", float("nan")), ("l", None),
                                        ("l", float("inf")), ("count", 1.5), ("count", "8"), ("count", True),
                                        ("count", None)])
def test_garbled_parameter_refused(field, bad):
    w, l = SIZES[0]
    params = dict(w=w, l=l, count=8)
    params[field] = bad
    with pytest.raises(ParameterError):
        PnpGroup(**params)
    params["count"] = 1 if field != "count" else bad
    with pytest.raises(ParameterError):
        Pnp(**params)


@pytest.mark.parametrize("count", [1, 3, 7, 9, 15, 23, 25])
def test_group_count_not_an_odd_square_less_one_refused(count):
    with pytest.raises(ParameterError, match="odd square"):
        PnpGroup(*SIZES[0], count)


def test_group_counts_accepted():
    assert PnpGroup(*SIZES[0]).count == 8
    assert PnpGroup(*SIZES[0], 24).k == 5


def test_count_below_one_refused():
    with pytest.raises(ParameterError, match="below 1"):
        Pnp(*SIZES[0], 0)
    with pytest.raises(ParameterError, match="below 1"):
        PnpGroup(*SIZES[0], 0)


def test_cells_file_refuses_nokit(tmp_path):
    w, l = SIZES[0]
    path = tmp_path / "cells.toml"
    path.write_text(f'kit = "nokit"\n[[cell]]\nprimitive = "pnp"\nw = {w}\nl = {l}\ncount = 8\n')
    with pytest.raises(CellsError, match="nokit"):
        load(path)


def test_cells_file_refuses_a_size_not_modelled(tmp_path):
    w, l = SIZES[0]
    path = tmp_path / "cells.toml"
    path.write_text(f'kit = "sky130"\n[[cell]]\nprimitive = "pnp"\nw = {w + STEP_UM:.3f}\nl = {l}\n')
    with pytest.raises(CellsError, match="not a size that the kit models"):
        load(path)


def test_cells_file_takes_both_primitives(tmp_path):
    w, l = SIZES[0]
    path = tmp_path / "cells.toml"
    path.write_text(f'kit = "sky130"\n[[cell]]\nprimitive = "pnp"\nw = {w}\nl = {l}\n'
                    f'[[cell]]\nprimitive = "pnp_one"\nw = {w}\nl = {l}\ncount = 2\n')
    group, row = load(path)
    assert isinstance(group, PnpGroup) and group.count == 8
    assert isinstance(row, Pnp) and row.count == 2


# ---------------------------------------------------------------- geometry

GROUPS = [(s, 8) for s in SIZES] + [(SIZES[0], 24)]


def emitters(cell, net):
    return cell.shapes_nm(pnp.EMITTER, f"{net} emitter")


@pytest.mark.parametrize("size, count", GROUPS)
def test_single_device_at_the_centroid_of_the_others(size, count):
    """The centre of E1's emitter equals the mean of the count others'
    centres, as drawn, and the single one is in the middle of the square."""
    cell = PnpGroup(*size, count)
    one = emitters(cell, "E1")
    many = emitters(cell, f"E{count}")
    assert len(one) == 1 and len(many) == count
    centre = lambda b: ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)  # noqa: E731
    cx = sum(centre(b)[0] for b in many) / count
    cy = sum(centre(b)[1] for b in many) / count
    assert centre(one[0]) == (cx, cy)
    xs = sorted({centre(b)[0] for b in many + one})
    ys = sorted({centre(b)[1] for b in many + one})
    assert len(xs) == len(ys) == cell.k
    assert centre(one[0]) == (xs[cell.k // 2], ys[cell.k // 2])
    assert cell.centroids_nm()["E1"] == cell.centroids_nm()[f"E{count}"]


@pytest.mark.parametrize("size", SIZES)
def test_emitters_drawn_at_the_model_size(size):
    cell = PnpGroup(*size)
    w, l = nm(size[0]), nm(size[1])
    for b in cell.shapes_nm(pnp.EMITTER):
        assert (b[2] - b[0], b[3] - b[1]) == (w, l)


@pytest.mark.parametrize("cell", [PnpGroup(*SIZES[0]), PnpGroup(*SIZES[-1]), Pnp(*SIZES[0], 3)],
                         ids=lambda c: c.name)
def test_spacings_as_the_rules_ask(cell):
    r = pnp_rules()
    wells = region(cell.shapes_nm(pnp.PNP))
    emit = region(cell.shapes_nm(pnp.EMITTER))
    base = region(cell.shapes_nm(pnp.NSUBDIFF))
    p_all = region(cell.shapes_nm(pnp.PSUBDIFF))
    ring = cell.array.collector_ring()
    p_all += region([tuple(nm(v) for v in b[1:]) for b in ring.boxes() if b[0] == pnp.PSUBDIFF])
    assert wells.count() == len(cell.shapes_nm(pnp.EMITTER))            # one well per device
    assert wells.space_check(nm(r["nwell_space_um"])).is_empty()
    assert wells.width_check(nm(r["nwell_width_um"])).is_empty()
    assert (p_all & wells).is_empty()
    assert p_all.separation_check(wells, nm(r["psd_nwell_space_um"])).is_empty()
    assert base.separation_check(emit, nm(r["diff_space_um"])).is_empty()
    assert (emit - wells.sized(-nm(r["nwell_pdiff_enc_um"]))).is_empty()
    assert (base - wells.sized(-nm(r["nwell_tap_enc_um"]))).is_empty()


@pytest.mark.parametrize("cell", [PnpGroup(*SIZES[0]), Pnp(*SIZES[-1], 2)], ids=lambda c: c.name)
def test_on_grid(cell):
    g = nm(pnp_rules()["grid_um"])
    shapes, ports = cell.layout_nm()
    for _layer, b, role in shapes:
        assert all(v % g == 0 for v in b), role
    for _layer, b in ports.values():
        assert all(v % g == 0 for v in b)


def test_ports_outside_the_ring_on_metal2():
    cell = PnpGroup(*SIZES[0])
    _shapes, ports = cell.layout_nm()
    out = cell.bbox_nm()
    assert set(ports) == {"E1", "E8", "B"}
    assert all(layer == pnp.METAL2 for layer, _b in ports.values())
    assert ports["E1"][1][0] == out[2] and ports["E8"][1][2] == out[0] and ports["B"][1][3] == out[1]


def test_schematic():
    cell = PnpGroup(*SIZES[-1])
    text = cell.schematic()
    model = model_sizes_um()[SIZES[-1]]
    assert f".subckt {cell.name} E1 E8 B C" in text
    assert f"XQ1 C B E1 {model}\n" in text
    assert f"XQ8 C B E8 {model} m=8\n" in text
    row = Pnp(*SIZES[0], 3)
    assert f".subckt {row.name} E B C\nXQ1 C B E {row.model} m=3\n" in row.schematic()


def test_tcl_ports_in_order():
    cell = PnpGroup(*SIZES[0])
    text = cell.draw().text()
    made = dict(re.findall(r"^label (\S+) .*\nport make (\d+)$", text, re.M))
    assert sorted(made, key=lambda p: int(made[p])) == ["E1", "E8", "B", "C"]
    assert sorted(int(v) for v in made.values()) == [1, 2, 3, 4]


# ---------------------------------------------------------------- built and extracted by Magic

def _magic(tmp_path, cell, script):
    tcl = tmp_path / "mag" / "run.tcl"
    tcl.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\n{script}quit -noprompt\n")
    return run_magic(tcl, tmp_path / "mag")


BUILT = [("group", SIZES[0], 8), ("group", SIZES[-1], 8), ("row", SIZES[0], 1), ("row", SIZES[-1], 2)]


@pytest.fixture(scope="module", params=BUILT, ids=lambda p: f"{p[0]}_{p[1][0]:g}_{p[2]}")
def built(request, tmp_path_factory):
    kind, size, count = request.param
    cell = PnpGroup(*size, count) if kind == "group" else Pnp(*size, count)
    tmp = tmp_path_factory.mktemp(cell.name)
    build_cell(cell, tmp)
    return cell, tmp


def test_magic_extracts_the_devices(built):
    """Magic's netlist: one device per emitter, all of the kit's model for
    the size, collector C, base B, emitter E1 (1) and E8 (8) in a group, E
    (count) in a row."""
    cell, tmp = built
    _magic(tmp, cell, "extract all\next2spice lvs\next2spice\n")
    text = (tmp / "mag" / f"{cell.name}.spice").read_text()
    assert f".subckt {cell.name} {' '.join(cell.ports)}" in text
    devs = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert {d[4] for d in devs} == {cell.model}
    assert all(d[1:3] == ["C", "B"] for d in devs)
    emit = Counter(d[3] for d in devs)
    if isinstance(cell, PnpGroup):
        assert emit == {"E1": 1, "E8": 8}
    else:
        assert emit == {"E": cell.count}


def test_magic_full_drc_is_clean(built):
    cell, tmp = built
    out = _magic(tmp, cell, "drc style drc(full)\ndrc on\ndrc check\ndrc catchup\n"
                            "puts \"DRC COUNT [drc list count total]\"\n")
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, out


def test_the_gds_has_the_pnp_marker(built):
    """The gdsii style writes PNPID (the marker that makes the well a pnp's
    base) over every well: its calma layer read from the tech file."""
    cell, tmp = built
    text = tech.magic_tech_path().read_text(errors="replace")
    m = re.search(r"^\s*calma\s+PNPID\s+(\d+)\s+(\d+)", text, re.M)
    assert m, "no calma PNPID line in the tech file"
    ly = db.Layout()
    ly.read(str(tmp / "gds" / f"{cell.name}.gds"))
    top = ly.top_cell()
    idx = ly.find_layer(int(m.group(1)), int(m.group(2)))
    assert idx is not None
    marker_nm = db.Region(top.begin_shapes_rec(idx)).merged().transformed(db.ICplxTrans(ly.dbu * 1000))
    wells = region(cell.shapes_nm(pnp.PNP))
    assert not marker_nm.is_empty()
    assert (wells - marker_nm).is_empty()
