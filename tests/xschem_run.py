"""xschem's LVS netlist of a schematic, as `make vco` writes it; a missing
xschem or a netlist without its subckt fails the test."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from chitank import tech

ROOT = Path(__file__).resolve().parent.parent


def xschem_netlist(sch, folder):
    """Netlists sch into folder; the netlist's path."""
    exe = shutil.which("xschem")
    if exe is None:
        pytest.fail("xschem is not on PATH: the check cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK_ROOT=str(tech.pdk_root()), PDK=tech.PDK_VARIANT)
    r = subprocess.run([exe, "-q", "-x", "-n", "-s", "-r", "--rcfile", str(ROOT / "designs" / "vco" / "xschemrc"),
                        "--tcl", f"set top_subckt 1; set lvs_netlist 1; set netlist_dir {folder}", str(sch)],
                       capture_output=True, text=True, timeout=120, cwd=ROOT, env=env, stdin=subprocess.DEVNULL)
    path = folder / f"{Path(sch).stem}.spice"
    if r.returncode != 0 or not path.is_file() or f".subckt {Path(sch).stem} " not in path.read_text():
        pytest.fail(f"xschem wrote no {Path(sch).stem}: {r.stdout[-2000:]}{r.stderr[-2000:]}")
    return path
