"""chitank.bench.model, the model bench of signoff/primitives.toml: its corner,
its worst pick, its refusals, one whole run on a Magic-built cell, and the
spiral of a Magic-built tile read back and modelled as the spiral alone."""
import dataclasses
import re

import pytest

from chitank import cells as cells_mod
from chitank.bench import BenchError, corner_of_env
from chitank.bench import model as bench
from chitank.build import build_cell, run_magic
from chitank.check import spiral as spiral_check
from chitank.check.shield import ShieldCheckError, check_shield
from chitank.inductor import ModelError, pi
from chitank.primitives.guard_ring import GuardRing
from chitank.primitives.spiral import SquareSpiral
from chitank.primitives.tile import Tile

CELL = SquareSpiral(2, 15, 2, 150)


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_RES", "high")
    monkeypatch.setenv("SIGNOFF_CAP", "high")
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    header = tmp_path / "header.spice"
    header.write_text("* no kit model is needed once the marker is replaced\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    return monkeypatch


def test_corner_of_env(signoff_env):
    assert corner_of_env() == ("high", "high", 100.0)
    signoff_env.setenv("SIGNOFF_RES", "typ")
    signoff_env.delenv("SIGNOFF_CAP")
    assert corner_of_env() == ("nom", "nom", 100.0)


@pytest.mark.parametrize("key, value, words", [("SIGNOFF_RES", "nokit", "not a corner"),
                                               ("SIGNOFF_TEMP", "hot", "not a number")])
def test_corner_garbled(signoff_env, key, value, words):
    signoff_env.setenv(key, value)
    with pytest.raises(BenchError, match=words):
        corner_of_env()


def test_corner_temperature_missing(signoff_env):
    signoff_env.delenv("SIGNOFF_TEMP")
    with pytest.raises(BenchError, match="SIGNOFF_TEMP is not set"):
        corner_of_env()


def test_worst_in_both_orders():
    base = pi.of_spiral(CELL)
    a = dataclasses.replace(base, name="a", l_mohan_nh=base.l_turns_greenhouse_nh * 1.05)
    b = dataclasses.replace(base, name="b", l_mohan_nh=base.l_turns_greenhouse_nh * 0.88)
    assert bench.worst_disagreement([a, b])[1] == "b"
    assert bench.worst_disagreement([b, a])[1] == "b"
    assert bench.worst_disagreement([b, a])[0] == pytest.approx(12.0)
    with pytest.raises(BenchError):
        bench.worst_disagreement([])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    build_cell(CELL, out)
    mag = out / "mag"
    tcl = mag / "ext.tcl"
    tcl.write_text(f"drc off\nload {CELL.name} -silent\nselect top cell\nextract all\n"
                   "ext2spice cthresh 0\next2spice\nquit -noprompt\n")
    run_magic(tcl, mag)
    netlist = mag / f"{CELL.name}.spice"
    # Magic writes the top cell's devices bare: wrap them as signoff's netlist does
    body = [line for line in netlist.read_text().splitlines() if line and not line.startswith("*")]
    wrapped = out / "cells.spice"
    wrapped.write_text(f".subckt {CELL.name} A B\n" + "\n".join(body).replace("VSUBS", "0") + "\n.ends\n")
    cells = out / "cells.toml"
    cells.write_text('kit = "sky130"\n[[cell]]\nprimitive = "spiral_square"\nn = 2\nw = 15\ns = 2\ndout = 150\n')
    return out, cells, wrapped


def test_whole_run(built, signoff_env, capsys):
    out, cells, netlist = built
    signoff_env.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.main([str(cells), str(out / "gds"), CELL.name]) == 0
    text = capsys.readouterr().out
    figs = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)$", text, re.M))
    model = pi.of_spiral(CELL, "high", "high", 100.0)
    assert float(figs["l_disagree_pct"]) == pytest.approx(model.l_disagree_pct, rel=1e-3)
    # second computation: the extracted run's L against the model's at 2.44 GHz
    assert float(figs["ext_l_nh"]) == pytest.approx(model.l_nh(bench.F_HZ), rel=0.05)
    assert 0 < float(figs["ext_q"]) < 50


def test_missing_gds_fails(built, signoff_env, tmp_path, capsys):
    _out, cells, netlist = built
    signoff_env.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.main([str(cells), str(tmp_path / "nowhere"), CELL.name]) == 1
    assert "no such GDS file" in capsys.readouterr().err


def test_layout_differing_from_its_cell_fails(built, signoff_env, tmp_path, capsys):
    out, _cells, netlist = built
    signoff_env.setenv("SIGNOFF_NETLIST", str(netlist))
    cells = tmp_path / "cells.toml"  # declares s = 3 for the cell drawn with s = 2: another name
    other = SquareSpiral(2, 15, 3, 150)
    cells.write_text('kit = "sky130"\n[[cell]]\nprimitive = "spiral_square"\nn = 2\nw = 15\ns = 3\ndout = 150\n')
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / f"{other.name}.gds").write_bytes((out / "gds" / f"{CELL.name}.gds").read_bytes())
    assert bench.main([str(cells), str(gds), other.name]) == 1
    assert "differs from the cell's parameters" in capsys.readouterr().err


def test_failed_simulation_fails(built, signoff_env, tmp_path, capsys):
    out, cells, netlist = built
    bad = tmp_path / "bad.spice"
    bad.write_text(netlist.read_text().replace(".ends", "X9 A B nosuchsubckt\n.ends"))
    signoff_env.setenv("SIGNOFF_NETLIST", str(bad))
    assert bench.main([str(cells), str(out / "gds"), CELL.name]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_cell_not_in_library_fails(built, signoff_env, capsys):
    out, cells, netlist = built
    signoff_env.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.main([str(cells), str(out / "gds"), "spiral_square_nokit"]) == 1
    assert "not a spiral of" in capsys.readouterr().err


# ---------------------------------------------------------------- tiles: the spiral read back from a tile's GDS

TILE = Tile("square", 3, 10, 2, 250, "nfet", 5, 4, shield=True, pair_l=0.15)
ALONE = SquareSpiral(3, 10, 2, 250, shield="met1")
TILE_TOML = ('\n[[cell]]\nprimitive = "spiral_square"\nn = 3\nw = 10\ns = 2\ndout = 250\nshield = "met1"\n'
             '\n[[cell]]\nprimitive = "tile"\nshape = "square"\nn = 3\nw = 10\ns = {s}\ndout = 250\n'
             'shield = true\ntype = "nfet"\npair_w = 5\npair_l = 0.15\nnf = 4\n')


class ClosedRingTile(Tile):
    """The tile with its ring's li and metal1 closed (no gap): a fault."""

    def ring(self):
        r = super().ring()
        return GuardRing("p", r.inner_w_um, r.inner_h_um, gap=False, port="VSS", x0=r.x0_um, y0=r.y0_um)


@pytest.fixture
def tile_registered(monkeypatch):
    # chitank/cells.py does not register the tile primitive yet
    monkeypatch.setitem(cells_mod.PRIMITIVES, Tile.primitive, Tile)


@pytest.fixture(scope="module")
def tile_built(built, tmp_path_factory):
    """The bench's cell (built above), the shielded spiral alone and the tile of
    the same spiral, in one GDS folder, with a cells file listing the three."""
    out, cells, _netlist = built
    for cell in (ALONE, TILE):
        build_cell(cell, out)
    tiles = tmp_path_factory.mktemp("tile_cells") / "cells.toml"
    tiles.write_text(cells.read_text() + TILE_TOML.format(s=2))
    return out, tiles


def test_spirals_of_takes_each_tiles_spiral():
    cells = [CELL, TILE, ALONE]
    assert bench.spirals_of(cells) == [(CELL.name, CELL), (TILE.name, TILE.spiral), (ALONE.name, ALONE)]


def test_tile_spiral_reads_back_as_declared(tile_built):
    out, _cells = tile_built
    gds = out / "gds" / f"{TILE.name}.gds"
    rb = spiral_check.read_back(gds)
    assert spiral_check.compare(rb, TILE.spiral) == []
    assert (rb.shape, rb.n, rb.w_um, rb.s_um, rb.dout_um) == ("square", 3, 10, 2, 250)
    m = bench.model_of_cell(TILE.spiral, out / "gds", "nom", "nom", 27.0, cell_name=TILE.name,
                            work_dir=out)
    assert m.name == TILE.name


def test_shield_check_on_the_whole_tile_sees_the_pairs_ring(tile_built):
    """Why the bench hands the shield check the tile's spiral part: on the
    whole tile, the pair's own closed metal1 ring is a hole in the met1."""
    out, _cells = tile_built
    with pytest.raises(ShieldCheckError, match="closed slot"):
        check_shield(out / "gds" / f"{TILE.name}.gds")


def test_tile_figures_equal_the_spiral_alone(tile_built, built, signoff_env, tile_registered, capsys):
    out, cells = tile_built
    _out, _cells, netlist = built
    signoff_env.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.main([str(cells), str(out / "gds"), CELL.name]) == 0
    figs = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)$", capsys.readouterr().out, re.M))
    alone = {k[len(bench.tag(ALONE.name)) + 1:]: v for k, v in figs.items()
             if k.startswith(bench.tag(ALONE.name) + "_")}
    tile = {k[len(TILE.name) + 1:]: v for k, v in figs.items() if k.startswith(TILE.name + "_")}
    assert set(alone) >= {"l_nh", "l_mohan_nh", "l_disagree_pct", "q", "srf_ghz", "cox_ff", "cox_shield_ff",
                          "shield_coverage", "rdc_ohm"}
    assert tile == alone
    run_dir = bench.Path(bench.env("SIGNOFF_DIR"))
    for suffix in ("_pi.spice", ".txt", ".s2p", "_spiral.gds"):
        assert (run_dir / f"{TILE.name}{suffix}").is_file(), suffix
    assert f".subckt {TILE.name}_pi A B SUB" in (run_dir / f"{TILE.name}_pi.spice").read_text()


def test_tile_declared_otherwise_fails(tile_built, built, signoff_env, tile_registered, tmp_path, capsys):
    """A tile declared with s = 3 whose GDS is the s = 2 tile's: refused."""
    out, _cells = tile_built
    _out, cells, netlist = built
    signoff_env.setenv("SIGNOFF_NETLIST", str(netlist))
    other = Tile("square", 3, 10, 3, 250, "nfet", 5, 4, shield=True, pair_l=0.15)
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / f"{CELL.name}.gds").write_bytes((out / "gds" / f"{CELL.name}.gds").read_bytes())
    (gds / f"{ALONE.name}.gds").write_bytes((out / "gds" / f"{ALONE.name}.gds").read_bytes())
    (gds / f"{other.name}.gds").write_bytes((out / "gds" / f"{TILE.name}.gds").read_bytes())
    bad = tmp_path / "cells.toml"
    bad.write_text(cells.read_text() + TILE_TOML.format(s=3))
    assert bench.main([str(bad), str(gds), CELL.name]) == 1
    err = capsys.readouterr().err
    assert f"{other.name}: the layout read back differs from the cell's parameters" in err


def test_tile_is_not_the_benchs_cell(tile_built, built, signoff_env, tile_registered, capsys):
    out, cells = tile_built
    _out, _cells, netlist = built
    signoff_env.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.main([str(cells), str(out / "gds"), TILE.name]) == 1
    assert "not a spiral of" in capsys.readouterr().err


def test_loop_joined_to_the_shield_is_refused(tmp_path):
    """The spiral part keeps all met1 joined to the shield: a tile ring whose
    metal1 is closed (strapped to the shield) is refused by the shield check."""
    closed = ClosedRingTile("square", 3, 10, 2, 250, "nfet", 5, 4, shield=True, pair_l=0.15)
    build_cell(closed, tmp_path)
    with pytest.raises(ModelError, match="loop round the spiral's centre"):
        bench.model_of_cell(closed.spiral, tmp_path / "gds", "nom", "nom", 27.0, cell_name=closed.name,
                            work_dir=tmp_path)
