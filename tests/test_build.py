"""chitank.build: Magic, headless with the kit's magicrc, writes the cell."""
import pytest

from chitank.build import BuildError, build_cell, run_magic
from chitank.primitives.spiral import SquareSpiral


def test_build_small_spiral(tmp_path):
    cell = SquareSpiral(2, 6, 2, 60)
    gds = build_cell(cell, tmp_path)
    assert gds == tmp_path / "gds" / f"{cell.name}.gds"
    assert gds.stat().st_size > 0
    mag = tmp_path / "mag" / f"{cell.name}.mag"
    assert mag.is_file() and "<< metal5 >>" in mag.read_text()
    spice = tmp_path / "spice" / f"{cell.name}.spice"
    assert spice.read_text() == cell.schematic()


def test_unknown_layer_refused(tmp_path):
    tcl = tmp_path / "bad.tcl"
    tcl.write_text("drc off\nload bad -silent\nbox values 0um 0um 1um 1um\n"
                   "paint nolayer\nsave bad\nquit -noprompt\n")
    with pytest.raises(BuildError, match="nolayer"):
        run_magic(tcl, tmp_path)


def test_rebuild_does_not_keep_an_old_mag(tmp_path):
    """A .mag left by an earlier build (of older code) is not loaded and painted over."""
    import klayout.db as db
    cell = SquareSpiral(2, 6, 2, 60)
    build_cell(cell, tmp_path)
    mag = tmp_path / "mag" / f"{cell.name}.mag"
    text = mag.read_text()
    # a metal5 square at 5 to 7 um, in the spiral's empty centre (the .mag's unit is 10 nm here)
    assert "magscale" not in text
    stray = "<< metal5 >>\nrect 500 500 700 700\n"
    mag.write_text(text.replace("<< end >>", stray + "<< end >>"))
    gds = build_cell(cell, tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    met5 = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(72, 20)))
    assert (met5 & db.Region(db.Box(5000, 5000, 7000, 7000))).is_empty()
