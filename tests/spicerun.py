"""One ngspice batch run for the tests, on one thread; a missing ngspice or
an error fails the test, never skips it."""
import os
import re
import shutil
import subprocess

import pytest


def run_ngspice(deck_path):
    """ngspice -b on one thread; the text it printed. A missing ngspice fails."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the check cannot run")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([exe, "-b", deck_path.name], cwd=deck_path.parent, env=env,
                         capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert not re.search(r"^\s*error", out, re.M | re.I), out
    return out
