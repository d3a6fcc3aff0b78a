"""Magic's full DRC and extraction, the kit's KLayout DRC deck and netgen's LVS
on a cell built by chitank.build.build_cell into a folder; a missing tool, an
unparsed output or a time-out fails the test, never skips it."""
import re
import shutil
import subprocess
from collections import Counter

import pytest

from chitank import tech
from chitank.build import run_magic


def magic(out_dir, cell, script):
    """Runs script in Magic on the cell's .mag in out_dir/mag; its output."""
    tcl = out_dir / "mag" / "run.tcl"
    tcl.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\n{script}quit -noprompt\n")
    return run_magic(tcl, out_dir / "mag")


def magic_full_drc(out_dir, cell):
    """Magic's drc(full) count and its reasons, [why, ...]."""
    out = magic(out_dir, cell, "drc style drc(full)\ndrc on\ndrc check\ndrc catchup\n"
                               "puts \"DRC COUNT [drc list count total]\"\n"
                               "foreach {w b} [drc listall why] { puts \"WHY $w\" }\n")
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    if m is None:
        pytest.fail(f"Magic printed no DRC count: {out[-2000:]}")
    return int(m.group(1)), re.findall(r"^WHY (.*)$", out, re.M)


def kit_klayout_drc(out_dir, cell):
    """The kit's KLayout deck on the built GDS, front and back end and off-grid
    checks, one thread, as signoff's DRC runs it: a Counter of its markers by rule."""
    import klayout.rdb as rdb
    exe = shutil.which("klayout")
    if exe is None:
        pytest.fail("klayout is not on PATH: the check cannot run")
    deck = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "klayout" / "drc" / f"{tech.PDK_VARIANT}_mr.drc"
    if not deck.is_file():
        pytest.fail(f"no KLayout DRC deck {deck}: the check cannot run")
    report = out_dir / "klayout_drc.lyrdb"
    r = subprocess.run([exe, "-b", "-r", str(deck), "-rd", f"input={out_dir / 'gds' / cell.name}.gds",
                        "-rd", f"report={report}", "-rd", f"top_cell={cell.name}", "-rd", f"topcell={cell.name}",
                        "-rd", "thr=1", "-rd", "threads=1", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
                       capture_output=True, text=True, timeout=600, cwd=out_dir, stdin=subprocess.DEVNULL)
    if r.returncode != 0 or not report.is_file():
        pytest.fail("the kit's KLayout deck failed: " + r.stdout[-3000:] + r.stderr[-3000:])
    db_ = rdb.ReportDatabase()
    db_.load(str(report))
    return Counter(db_.category_by_id(item.category_id()).name() for item in db_.each_item())


def netgen_lvs(out_dir, cell, schematic=None):
    """The built GDS read into Magic in a folder of its own and extracted
    (ext2spice lvs), as signoff's LVS reads the layout, against the schematic
    that build_cell wrote (or the SPICE file schematic), with the kit's netgen
    setup; netgen's report.

    The GDS and not the .mag is extracted because a via4 box too small for a
    cut still joins met4 and met5 in the .mag, and Magic writes no cut for it."""
    folder = out_dir / "lvs"
    folder.mkdir(exist_ok=True)
    tcl = folder / "run.tcl"
    tcl.write_text(f"gds read {out_dir / 'gds' / cell.name}.gds\nload {cell.name}\n"
                   "extract all\next2spice lvs\next2spice\nquit -noprompt\n")
    run_magic(tcl, folder)
    exe = shutil.which("netgen")
    if exe is None:
        pytest.fail("netgen is not on PATH: the check cannot run")
    setup = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "netgen" / f"{tech.PDK_VARIANT}_setup.tcl"
    if not setup.is_file():
        pytest.fail(f"no netgen setup {setup}: the check cannot run")
    out = out_dir / "lvs.out"
    r = subprocess.run([exe, "-batch", "lvs", f"{folder / cell.name}.spice {cell.name}",
                        f"{schematic or out_dir / 'spice' / f'{cell.name}.spice'} {cell.name}", str(setup),
                        str(out)],
                       capture_output=True, text=True, timeout=300, cwd=out_dir, stdin=subprocess.DEVNULL)
    if r.returncode != 0 or not out.is_file():
        pytest.fail("netgen failed: " + r.stdout[-3000:] + r.stderr[-3000:])
    return out.read_text()
