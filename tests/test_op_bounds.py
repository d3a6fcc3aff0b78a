"""op_bounds on planted ngspice rawfiles, and bias_tc checking the points before its figures."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from chitank.bench import BenchError
from chitank.bench import op_bounds

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
VDD_V = 1.8
POINTS = ("nominal", "vdd_low", "vddb_high", "vddb_low", "both_high", "both_low", "vddb_off")


def case(name):
    return CASES / f"op_bounds_{name}.txt"


# ------------------------------------------------------------ the real format

def test_real_op_file_passes():
    """A plain op of the bias deck at tt with VDDB off (op_vddb_off.txt as ngspice wrote it)."""
    variables, points = op_bounds.read_rawfile(case("op"))
    assert len(variables) == 106 and len(points) == 1
    assert variables[0] == ("v(vdd)", "voltage")
    assert points[0][0] == pytest.approx(1.8)
    assert op_bounds.check(case("op"), VDD_V) == (103, 3)


def test_real_sweep_cut_down_passes():
    """op_nominal.txt of the same run cut to 11 variables and 4 of its 181 points, the last kept."""
    variables, points = op_bounds.read_rawfile(case("sweep"))
    assert [name for name, _ in variables][-3:] == ["i(vsup)", "i(vsupb)", "i(vtail)"]
    assert len(points) == 4
    assert points[-1][-1] == pytest.approx(1.85919e-3, rel=1e-5)
    assert op_bounds.check(case("sweep"), VDD_V) == (8, 3)


def test_real_transient_cut_down_passes():
    """op_nominal.txt of the bias deck at tt as it now writes it (the last 100 ns of its 4 us
    power-up) cut to the scale and 10 variables: the scale, time, is not bounded."""
    variables, points = op_bounds.read_rawfile(case("tran"))
    assert variables[0] == ("time", "time") and len(points) == 6
    assert op_bounds.check(case("tran"), VDD_V) == (7, 3)


def test_time_past_the_first_column_is_refused(tmp_path):
    lines = case("tran").read_text().splitlines()
    k = lines.index("Variables:")
    assert lines[k + 1].split() == ["0", "time", "time"] and lines[k + 2].split()[0] == "1"
    lines[k + 1], lines[k + 2] = "\t0\tv(isink)\tvoltage", "\t1\ttime\ttime"
    bad = tmp_path / "op_bad.txt"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="type 'time'"):
        op_bounds.read_rawfile(bad)


# ------------------------------------------------------------ bounds

def test_runaway_node_fails():
    with pytest.raises(BenchError, match=r"op_bounds_node_6e15\.txt.*v\(xbias\.vb\) at 6\.9e\+15 V"):
        op_bounds.check(case("node_6e15"), VDD_V)


def test_14ma_tail_fails():
    with pytest.raises(BenchError, match=r"op_bounds_tail_14ma\.txt.*i\(vtail\) at 14 mA"):
        op_bounds.check(case("tail_14ma"), VDD_V)


def test_just_inside_every_bound_passes():
    """-0.499 V, VDD + 0.499 V, -9.99 mA and +9.99 mA at the last point."""
    assert op_bounds.check(case("edges"), VDD_V) == (8, 3)


@pytest.mark.parametrize("name, variable", [("below", r"v\(xbias\.vb\) at -0\.501 V"),
                                            ("above", r"v\(out\) at 2\.301 V"),
                                            ("sink_past", r"i\(vsup\) at -10\.01 mA"),
                                            ("source_past", r"i\(vtail\) at 10\.01 mA")])
def test_just_past_a_bound_fails(name, variable):
    with pytest.raises(BenchError, match=variable):
        op_bounds.check(case(name), VDD_V)


def test_upper_bound_follows_vdd(monkeypatch):
    """v(out) at 2.299 V: inside VDD + 0.5 V at 1.98 V, past it at 1.62 V."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert op_bounds.check(case("edges"), op_bounds.vdd_of_env()) == (8, 3)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    with pytest.raises(BenchError, match=r"v\(out\) at 2\.299 V, outside \[-0\.5 V, 2\.12 V\]"):
        op_bounds.check(case("edges"), op_bounds.vdd_of_env())


def test_only_the_last_point_counts():
    """The runaway node and the 14 mA tail planted at point 1 of 4, then at point 3."""
    assert op_bounds.check(case("early_out"), VDD_V) == (8, 3)
    with pytest.raises(BenchError, match=r"v\(xbias\.vb\) at 6\.9e\+15 V.*i\(vtail\) at 14 mA"):
        op_bounds.check(case("late_out"), VDD_V)


# ------------------------------------------------------------ refusals

@pytest.mark.parametrize("name, reason", [("missing", "no such file"), ("empty", "empty"),
                                          ("no_values", "no Variables or no Values"),
                                          ("garbled", r"v\(tail\) at point 3 reads '1\.1975814807996O5e\+00'"),
                                          ("points_wrong", "not the 60 that 5 points of 11 variables take"),
                                          ("variables_wrong", "11 variables listed, 12 declared"),
                                          ("unknown_type", r"i\(vtail\) is of type 'notype'"),
                                          ("no_currents", "no current variable")])
def test_unreadable_file_fails(name, reason):
    with pytest.raises(BenchError, match=rf"op_bounds_{name}\.txt: .*{reason}"):
        op_bounds.check(case(name), VDD_V)


def test_file_without_points_fails(tmp_path):
    text = case("sweep").read_text()
    path = tmp_path / "op_bounds_no_points.txt"
    path.write_text(text[:text.index("\nValues:\n") + 9].replace("No. Points: 4", "No. Points: 0"))
    with pytest.raises(BenchError, match="no points"):
        op_bounds.check(path, VDD_V)


@pytest.mark.parametrize("vdd", [None, "", "1.8V", "nan", "inf", "0", "-1.8"])
def test_missing_or_garbled_vdd_fails(monkeypatch, vdd):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        op_bounds.vdd_of_env()


# ------------------------------------------------------------ command lines

def run_folder(tmp_path, nominal="sweep"):
    """A run folder with every point of bias.sp, op_nominal.txt from the case given."""
    for point in POINTS:
        shutil.copy(case("sweep"), tmp_path / f"op_{point}.txt")
    shutil.copy(case("op"), tmp_path / "op_vddb_off.txt")
    shutil.copy(case(nominal), tmp_path / "op_nominal.txt")
    (tmp_path / "run.log").write_text("itail_ma = 2.0\nivdd_ma = 2.125\n")
    return tmp_path


def run(module, args, run_dir, vdd="1.8"):
    assert PYTHON.is_file(), f"no venv at {PYTHON}: make venv"
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(run_dir), SIGNOFF_TEMP="100", SIGNOFF_RES="high", SIGNOFF_CAP="high")
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([str(PYTHON), "-m", module] + list(args), cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def figures(stdout):
    return dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))


def test_op_bounds_command_passes_a_good_run(tmp_path):
    r = run("chitank.bench.op_bounds", POINTS, run_folder(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    assert figures(r.stdout) == {}
    assert "op_nominal checked: 8 voltages, 3 currents" in r.stderr
    assert "op_vddb_off checked: 103 voltages, 3 currents" in r.stderr
    assert len(re.findall(r"^op_\w+ checked: ", r.stderr, re.M)) == len(POINTS)


@pytest.mark.parametrize("args, nominal, vdd, reason", [
    (POINTS, "node_6e15", "1.8", r"op_nominal\.txt: .*v\(xbias\.vb\) at 6\.9e\+15 V"),
    (POINTS, "tail_14ma", "1.8", r"op_nominal\.txt: .*i\(vtail\) at 14 mA"),
    (POINTS, "edges", "1.62", r"v\(out\) at 2\.299 V"),
    (("nominal", "ramp"), "sweep", "1.8", r"op_ramp\.txt: no such file"),
    (POINTS, "sweep", None, "SIGNOFF_VDD is not set"),
    (POINTS, "sweep", "1,8", "SIGNOFF_VDD = '1,8' is not a number"),
    ((), "sweep", "1.8", "no operating points given"),
    (("../nominal",), "sweep", "1.8", "not a point name"),
])
def test_op_bounds_command_refuses(tmp_path, args, nominal, vdd, reason):
    r = run("chitank.bench.op_bounds", args, run_folder(tmp_path, nominal), vdd)
    assert r.returncode == 1, r.stdout + r.stderr
    assert r.stdout == ""
    assert re.search(reason, r.stderr), r.stderr


def test_bias_tc_prints_its_figures_after_the_check(tmp_path):
    r = run("chitank.bench.bias_tc", POINTS, run_folder(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    assert set(figures(r.stdout)) == {"itail_corr_ma", "ivdd_corr_ma", "tc_factor"}
    assert len(re.findall(r"^op_\w+ checked: ", r.stderr, re.M)) == len(POINTS)


@pytest.mark.parametrize("args, nominal, reason", [
    (POINTS, "tail_14ma", r"op_nominal\.txt: .*i\(vtail\) at 14 mA"),
    (POINTS, "node_6e15", r"v\(xbias\.vb\) at 6\.9e\+15 V"),
    (("nominal", "ramp"), "sweep", r"op_ramp\.txt: no such file"),
    ((), "sweep", "no operating points given"),
])
def test_bias_tc_refuses_a_run_that_left_the_supplies(tmp_path, args, nominal, reason):
    """The run.log holds good figures, so only the operating point can stop them."""
    r = run("chitank.bench.bias_tc", args, run_folder(tmp_path, nominal))
    assert r.returncode == 1, r.stdout + r.stderr
    assert r.stdout == ""
    assert r.stderr.startswith("chitank.bench.bias_tc: ") and re.search(reason, r.stderr), r.stderr
