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
