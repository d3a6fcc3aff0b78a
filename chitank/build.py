"""Builds the primitive test cells: Tcl from the generators, Magic headless
with the kit's magicrc for .mag and GDS, and each cell's SPICE schematic
written from its parameters, apart from the layout.

    python -m chitank.build designs/primitives/cells.toml build/primitives
"""
import subprocess
import sys
from pathlib import Path

from chitank import cells as cells_mod
from chitank import tech

MAGIC_TIMEOUT_S = 300


class BuildError(RuntimeError):
    """Magic failed or wrote no layout."""


def run_magic(tcl_path, mag_dir):
    """Runs one Tcl script in Magic, headless, in mag_dir; returns its output."""
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc_path()), str(tcl_path)]
    try:
        res = subprocess.run(cmd, cwd=mag_dir, capture_output=True, text=True,
                             timeout=MAGIC_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BuildError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"magic did not finish {tcl_path} in {MAGIC_TIMEOUT_S} s") from None
    out = res.stdout + res.stderr
    bad = [line for line in out.splitlines()
           if line.lower().startswith(("error", "unrecognized", "unknown", "invalid"))
           or "is not a valid" in line or "can't read" in line]
    if res.returncode != 0 or bad:
        raise BuildError(f"magic on {tcl_path} exited {res.returncode}: " + "; ".join(bad[:5]))
    return out


def build_cell(cell, out_dir):
    out = Path(out_dir)
    tcl_dir, mag_dir, gds_dir, sp_dir = (out / d for d in ("tcl", "mag", "gds", "spice"))
    for d in (tcl_dir, mag_dir, gds_dir, sp_dir):
        d.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{cell.name}.gds"
    # the Tcl loads the cell by name: an old .mag would be loaded and painted over
    for old in (gds, mag_dir / f"{cell.name}.mag"):
        if old.exists():
            old.unlink()
    tcl = tcl_dir / f"{cell.name}.tcl"
    tcl.write_text(cell.draw().text(gds_path=str(gds.resolve())))
    run_magic(tcl.resolve(), mag_dir)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise BuildError(f"magic wrote no GDS for {cell.name}")
    schematic = cell.schematic()
    if schematic is not None:
        (sp_dir / f"{cell.name}.spice").write_text(schematic)
    return gds


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    cells_toml, out_dir = argv
    try:
        cells = cells_mod.load(cells_toml)
        for cell in cells:
            build_cell(cell, out_dir)
            print(f"built {cell.name}")
    except (cells_mod.CellsError, BuildError, tech.KitError) as e:
        print(f"chitank.build: {e}", file=sys.stderr)
        return 1
    (Path(out_dir) / "cells.txt").write_text("".join(c.name + "\n" for c in cells))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
