"""The taps check: every tap of a built GDS holds a contact (rule licon.16,
"tap must enclose one licon"; SkyWater SKY130 PDK documentation, section
"Periphery Rules", table licon).

It stands in for Magic's form of licon.16 on the varactor cells. The kit's
Magic technology file (cifoutput style drc) builds that rule from two layers:
tap_with_licon, each tap type grown ("bloat-all") into the connected nsd and
psd types only, and tap_missing_licon, every tap type (allnactivetap, which
holds the varactor types var, varhvt and mvvar) less tap_with_licon. A
varactor gate is of neither nsd nor psd type, so it is never in
tap_with_licon and Magic's drc(full) marks every varactor gate under
licon.16, contacted or not, while a tap with no contact at all goes unmarked
(tests/test_varactor.py runs both). The kit's KLayout deck writes the rule on
the merged tap (tap.not_interacting(licon)), which is what this check does.

The GDS layers are read by command from the kit's Magic technology file
(cifoutput, style gdsii): TAP (every tap type, the varactor gates with them)
and CONT (licon):

    python3 -m chitank.check.taps GDS
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from chitank import tech
from chitank.check.spiral import GDS_HEADER


class TapCheckError(ValueError):
    """A GDS that can't be read, or a tap with no contact."""


@dataclass
class TapCheck:
    taps: int          # merged tap polygons
    uncontacted: list  # their bounding boxes (um) that hold no contact


def gds_layer(name, tech_path=None):
    """(layer, datatype) of a layer of the gdsii output style: its "layer NAME"
    line and the first "calma L D" line after it."""
    path = Path(tech_path) if tech_path else tech.magic_tech_path()
    text = path.read_text(errors="replace")
    gds = tech._section(tech._section(text, r"^cifoutput\s*$"), r"^style gdsii\s*$", r"^style\s")
    m = re.search(r"^\s*layer\s+" + re.escape(name) + r"\s.*?^\s*calma\s+(\d+)\s+(\d+)", gds, re.M | re.S)
    if not m:
        raise tech.KitError(f"no layer {name} with a calma line in the gdsii output style of {path}")
    return int(m.group(1)), int(m.group(2))


def check(gds_path):
    """The taps of the GDS's one top cell, flattened, and those with no contact."""
    path = Path(gds_path)
    if not path.is_file():
        raise TapCheckError(f"{path}: no such GDS file")
    with path.open("rb") as f:
        if f.read(4) != GDS_HEADER:
            raise TapCheckError(f"{path}: not a GDSII stream file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise TapCheckError(f"{path}: KLayout can't read the GDS file: {e}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TapCheckError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    regions = {}
    for name in ("TAP", "CONT"):
        li = layout.find_layer(*gds_layer(name))
        regions[name] = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    taps = regions["TAP"].merged()
    if taps.is_empty():
        raise TapCheckError(f"{path}: no tap in the top cell {top.name}")
    dbu = layout.dbu
    bad = taps.not_interacting(regions["CONT"])
    return TapCheck(taps=taps.count(),
                    uncontacted=[tuple(round(v * dbu, 3) for v in (p.bbox().left, p.bbox().bottom,
                                                                    p.bbox().right, p.bbox().top))
                                 for p in bad.each()])


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        got = check(argv[0])
    except (TapCheckError, tech.KitError, OSError) as e:
        print(f"taps check: {e}", file=sys.stderr)
        return 1
    print(f"taps = {got.taps}")
    print(f"uncontacted = {len(got.uncontacted)}")
    for b in got.uncontacted:
        print(f"uncontacted tap at {b[0]:g} {b[1]:g} {b[2]:g} {b[3]:g} um")
    return 1 if got.uncontacted else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
