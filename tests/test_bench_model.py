"""chitank.bench.model, the model bench of signoff/primitives.toml: its corner,
its worst pick, its refusals and one whole run on a Magic-built cell."""
import dataclasses
import re

import pytest

from chitank.bench import BenchError, corner_of_env
from chitank.bench import model as bench
from chitank.build import build_cell, run_magic
from chitank.inductor import pi
from chitank.primitives.spiral import SquareSpiral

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
