"""Bounds on the operating points that the bias decks write as ngspice ASCII rawfiles."""
import re
import sys
from pathlib import Path

from chitank.bench import BenchError, env
from chitank.bench.bank import vdd_of_env

MARGIN_V = 0.5
LIMIT_MA = 10.0
KINDS = ("voltage", "current")
SCALES = ("time",)
SHOWN = 5


def _count(header, key, path):
    text = header.get(key)
    if text is None or not re.fullmatch(r"\d+", text):
        raise BenchError(f"{path}: '{key}' missing or not a count ({text!r})")
    return int(text)


def read_rawfile(path):
    """([(name, kind)], [[value, ...] for each point]) of an ngspice ASCII rawfile."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise BenchError(f"{path}: can't be read ({e})") from None
    if not text.strip():
        raise BenchError(f"{path}: empty")

    lines = [line.strip() for line in text.splitlines()]
    if "Variables:" not in lines or "Values:" not in lines:
        raise BenchError(f"{path}: no Variables or no Values section")
    variables_at = lines.index("Variables:")
    values_at = lines.index("Values:")
    if values_at < variables_at:
        raise BenchError(f"{path}: Values come before Variables")

    # header
    header = {}
    for line in lines[:variables_at]:
        key, colon, value = line.partition(":")
        if not colon or key in header:
            raise BenchError(f"{path}: header line {line!r} is not 'key: value' or repeats a key")
        header[key] = value.strip()
    variable_count = _count(header, "No. Variables", path)
    point_count = _count(header, "No. Points", path)

    # variables
    variables = []
    for line in lines[variables_at + 1:values_at]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(variables)):
            raise BenchError(f"{path}: variable line {line!r} is not 'index name type'")
        # A vector made with let before the write lands in the file with no type. We
        # refuse it because its bound is unknown, and skipping it would hide a value.
        if not variables and fields[2] in SCALES:
            variables.append((fields[1], fields[2]))
            continue
        if fields[2] not in KINDS:
            raise BenchError(f"{path}: {fields[1]} is of type {fields[2]!r}, not a voltage or a current")
        variables.append((fields[1], fields[2]))
    if len(variables) != variable_count:
        raise BenchError(f"{path}: {len(variables)} variables listed, {variable_count} declared")
    for kind in KINDS:
        if not any(k == kind for _, k in variables):
            raise BenchError(f"{path}: no {kind} variable")

    # values
    tokens = " ".join(lines[values_at + 1:]).split()
    width = variable_count + 1
    if len(tokens) != point_count * width:
        raise BenchError(f"{path}: {len(tokens)} entries under Values, not the {point_count * width} "
                         f"that {point_count} points of {variable_count} variables take")
    if point_count == 0:
        raise BenchError(f"{path}: no points")
    points = []
    for p in range(point_count):
        row = tokens[p * width:(p + 1) * width]
        if row[0] != str(p):
            raise BenchError(f"{path}: point {p} is numbered {row[0]!r}")
        values = []
        for (name, _), token in zip(variables, row[1:]):
            try:
                values.append(float(token))
            except ValueError:
                raise BenchError(f"{path}: {name} at point {p} reads {token!r}, not a number") from None
        points.append(values)
    return variables, points


def check(path, vdd_v):
    """(voltages, currents) counted at the last point of path; BenchError when one is out of bounds."""
    variables, points = read_rawfile(path)
    low_v, high_v = -MARGIN_V, vdd_v + MARGIN_V
    limit_a = LIMIT_MA * 1e-3

    out = []
    for (name, kind), value in zip(variables, points[-1]):
        if kind == "voltage" and not low_v <= value <= high_v:
            out.append(f"{name} at {value:.6g} V, outside [{low_v:g} V, {high_v:g} V]")
        if kind == "current" and not abs(value) <= limit_a:
            out.append(f"{name} at {value * 1e3:.6g} mA, past {LIMIT_MA:g} mA in magnitude")
    if out:
        more = f" and {len(out) - SHOWN} more" if len(out) > SHOWN else ""
        raise BenchError(f"{path}: the operating point left the supplies: {'; '.join(out[:SHOWN])}{more}")
    return tuple(sum(k == kind for _, k in variables) for kind in KINDS)


def check_points(points):
    """One line for each op_POINT.txt of the run folder checked; BenchError on the first that fails."""
    if not points:
        raise BenchError("no operating points given")
    for point in points:
        if not re.fullmatch(r"\w+", point):
            raise BenchError(f"{point!r} is not a point name")
    run_dir = Path(env("SIGNOFF_DIR"))
    vdd_v = vdd_of_env()

    lines = []
    for point in points:
        voltages, currents = check(run_dir / f"op_{point}.txt", vdd_v)
        lines.append(f"op_{point} checked: {voltages} voltages, {currents} currents")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        lines = check_points(argv)
    except BenchError as e:
        print(f"chitank.bench.op_bounds: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
