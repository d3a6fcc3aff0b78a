"""The command lines of signoff's configurations, run as they are written."""
import os
import re
import shlex
import subprocess
import tomllib
from pathlib import Path

import pytest

from chitank import build, tech
from configs import whole
from xschem_run import xschem_netlist

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted(p for p in (ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
VENV_PYTHON = "build/venv/bin/python"
CELLS_TOML = "designs/primitives/cells.toml"
FIGURE = re.compile(r"^(\w+) = [-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$", re.M)


def load(path):
    with Path(path).open("rb") as f:
        return tomllib.load(f)


def commands(config):
    """(kind, name, command) of every [[bench]] and [[fault]] that runs a command,
    and of every bench's post script."""
    return [(f"{kind} {key}", entry["name"], entry[key]) for kind in ("bench", "fault")
            for entry in config.get(kind, []) for key in ("command", "post") if key in entry]


def interpreter_error(command):
    """None when a command that runs Python runs the project's venv, else why not."""
    words = shlex.split(command)
    if not words:
        return "empty command"
    first = Path(words[0]).name
    if not first.startswith("python"):
        return None
    if words[0] != VENV_PYTHON:
        return f"runs {words[0]}, not {VENV_PYTHON}"
    return None


def version_tuple(text):
    return tuple(int(v) for v in text.split("."))


def klayout_bound():
    """(least, below) of pyproject's klayout requirement, written '>=A,<B'."""
    deps = load(ROOT / "pyproject.toml")["project"]["dependencies"]
    spec = [d for d in deps if re.match(r"klayout\b", d)]
    assert len(spec) == 1, deps
    m = re.fullmatch(r"klayout\s*>=\s*([\d.]+)\s*,\s*<\s*([\d.]+)", spec[0])
    assert m, f"klayout is not bounded as '>=A,<B' in pyproject.toml: {spec[0]!r}"
    return version_tuple(m.group(1)), version_tuple(m.group(2))


# ---------------------------------------------------------------- interpreter

@pytest.mark.parametrize("config", CONFIGS, ids=lambda p: p.name)
def test_every_python_command_runs_in_the_venv(config):
    bad = [(kind, name, why) for kind, name, cmd in commands(load(config))
           if (why := interpreter_error(cmd))]
    assert not bad, bad


@pytest.mark.parametrize("command, why", [
    ("python3 -m chitank.check.shield x.gds", "runs python3"),
    ("/usr/bin/python3 -m chitank.check.shield x.gds", "runs /usr/bin/python3"),
    ("python -m chitank.bench.res cell", "runs python,"),
    ("", "empty command"),
])
def test_a_command_outside_the_venv_is_refused(command, why):
    assert why in (interpreter_error(command) or "")


def test_a_command_in_the_venv_or_not_python_passes():
    assert interpreter_error(f"{VENV_PYTHON} -m chitank.check.guard_ring x.gds") is None
    assert interpreter_error("make check") is None


def test_the_venv_klayout_lies_within_the_bound():
    least, below = klayout_bound()
    r = subprocess.run([str(ROOT / VENV_PYTHON), "-c", "import klayout; print(klayout.__version__)"],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    got = version_tuple(r.stdout.strip())
    assert least <= got < below, (got, least, below)


def test_garbled_bound_refused(tmp_path, monkeypatch):
    fake = tmp_path / "pyproject.toml"
    fake.write_text('[project]\ndependencies = ["numpy", "klayout"]\n')
    monkeypatch.setattr(f"{__name__}.ROOT", tmp_path)
    with pytest.raises(AssertionError, match="not bounded"):
        klayout_bound()


# ---------------------------------------------------------------- run as written

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A root that holds the project's sources and venv by link, the library cells
    built from source under build/primitives, as `make primitives` leaves them, and
    the VCO's schematics netlisted under build/vco/spice, as `make vco` does."""
    root = tmp_path_factory.mktemp("root")
    for name in ("chitank", "designs", "signoff", "tests"):
        (root / name).symlink_to(ROOT / name)
    (root / "build").mkdir()
    (root / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    assert (root / VENV_PYTHON).is_file(), f"no {VENV_PYTHON}: run `make venv`"
    assert build.main([str(ROOT / CELLS_TOML), str(root / "build" / "primitives")]) == 0
    for sch in sorted((ROOT / "designs" / "vco").glob("*.sch")):
        xschem_netlist(sch, root / "build" / "vco" / "spice")
    return root


def cell_netlist(root, cell):
    """A bench's cell as its schematic netlist: the library's or the VCO's."""
    paths = [root / "build" / folder / "spice" / f"{cell}.spice" for folder in ("primitives", "vco")]
    found = [p for p in paths if p.is_file()]
    assert len(found) == 1, paths
    return found[0]


def header(run_dir):
    lib = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    path = run_dir / "header.spice"
    path.write_text(f"* tt\n.lib {lib} tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    return path


def run_as_written(root, command, env_over=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over or {})
    return subprocess.run(shlex.split(command), cwd=root, env=env, capture_output=True, text=True,
                          timeout=900, stdin=subprocess.DEVNULL)


FAULTS = [(c.name, f["name"], f["command"]) for c in CONFIGS for f in load(c).get("fault", [])
          if "command" in f]
BENCHES = [(c.name, b) for c in CONFIGS for b in load(c).get("bench", []) if "command" in b]


@pytest.mark.parametrize("config, name, command", FAULTS, ids=[f"{c}:{n}" for c, n, _ in FAULTS])
def test_each_check_passes_on_the_clean_cells(project, config, name, command):
    r = run_as_written(project, command)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]


@pytest.mark.parametrize("config, bench", BENCHES, ids=[f"{c}:{b['name']}" for c, b in BENCHES])
def test_each_bench_prints_its_rows_figures_on_a_built_cell(project, tmp_path, config, bench):
    """One tt run of the bench on its cell's schematic netlist, as signoff gives
    a corner: every figure that a spec row reads from this bench is printed."""
    spice = cell_netlist(project, bench["cell"])
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    env = {"SIGNOFF_NETLIST": str(spice), "SIGNOFF_HEADER": str(header(tmp_path)),
           "SIGNOFF_DIR": str(run_dir), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1",
           "SIGNOFF_RES": "", "SIGNOFF_CAP": ""}
    r = run_as_written(project, bench["command"], env)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    printed = set(FIGURE.findall(r.stdout))
    wanted = {s["figure"].split(".", 1)[1] for s in whole(ROOT / "signoff" / config).get("spec", [])
              if s["figure"].split(".", 1)[0] == bench["name"]}
    assert wanted <= printed, (wanted - printed, r.stdout[-2000:])
