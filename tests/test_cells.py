"""chitank.cells.load: the primitive test cells and the files it refuses."""
import tomllib
from pathlib import Path

import pytest

from chitank.cells import CellsError, load
from chitank.primitives.spiral import SquareSpiral

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS_TOML = ROOT / "designs" / "primitives" / "cells.toml"
SIGNOFF_TOML = ROOT / "signoff" / "primitives.toml"


def test_real_cells_load():
    cells = load(CELLS_TOML)
    # the spirals of the library, alone or in a tile, square and octagonal
    spirals = [c.spiral if c.primitive == "tile" else c for c in cells
               if c.primitive == "tile" or c.primitive.startswith("spiral_")]
    assert len(spirals) >= 5
    assert any(isinstance(c, SquareSpiral) for c in spirals)
    assert min(c.n for c in spirals) == 2 and max(c.n for c in spirals) == 4
    assert min(c.w_um for c in spirals) == 6 and max(c.w_um for c in spirals) == 12
    assert min(c.dout_um for c in spirals) == 150 and max(c.dout_um for c in spirals) == 300


def test_good_case_loads():
    (cell,) = load(CASES / "cells_ok.toml")
    assert cell.name == "spiral_square_n2_w6_s2_d60"


BAD = {
    "cells_missing_key.toml": "missing key",
    "cells_unknown_key.toml": "unknown key",
    "cells_unknown_top_key.toml": "unknown key",
    "cells_garbled_number.toml": "not a number",
    "cells_not_toml.toml": "not TOML",
    "cells_unknown_primitive.toml": "unknown primitive",
    "cells_garbled_primitive.toml": "unknown primitive",
    "cells_duplicate.toml": "listed twice",
    "cells_wrong_kit.toml": "nokit",
    "cells_no_kit.toml": "no kit",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_cells_file(case):
    path = CASES / case
    assert path.read_text().startswith("# bad cells file: ")
    with pytest.raises(CellsError, match=BAD[case]):
        load(path)


def test_missing_file(tmp_path):
    with pytest.raises(CellsError, match="no such file"):
        load(tmp_path / "cells.toml")


def test_signoff_cells_match_cells_toml():
    with SIGNOFF_TOML.open("rb") as f:
        signoff = tomllib.load(f)
    assert signoff["library"]["cells"] == [c.name for c in load(CELLS_TOML)]
