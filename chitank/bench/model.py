"""The model bench of signoff/primitives.toml (a command bench; signoff runs it
once for each corner).

For every spiral cell of the library, and the spiral of every tile cell
(chitank.primitives.tile: a spiral and a pair inside the tile's p+ ring), it
reads the built GDS back with the spiral layout check, refuses a read-back
that differs from the cell's declared parameters (design review R3; a tile's
spiral is drawn at the tile's origin, so its read-back is compared with the
tile's spiral as it stands), builds the pi model at the run's resistor and
capacitance corner and temperature from the segments as drawn, and prints the
cell's L, Mohan's L, Q at 2.44 GHz, SRF, Cox and DC Rs, and l_disagree_pct, the
largest |Mohan - Greenhouse| / Greenhouse over all cells (the locked row
inductance_agreement). A tile's figures, files and model carry the tile's
name.

A tile's shield: the shield check (chitank.check.shield) refuses any met1
polygon with a hole, and the pair's own ring in a tile is closed metal1 round
the pair. So for a shielded tile the bench writes the tile's spiral part into
SIGNOFF_DIR as TILE_spiral.gds: met4, via4, met5 and the met5 marker, and the
met1 pieces that reach into the spiral's footprint (the footprint as the
shield check takes it, from the read-back's turns): the shield and all met1
joined to it (the strap and the tile ring's metal1); the shield check runs on
that file. A closed met1 loop joined to the shield is kept and refused there
(tests/test_bench_model.py, a tile whose ring's metal1 is drawn closed); the
loops round the spiral of metal not joined to the shield are the guard-ring
check's (chitank.check.guard_ring). A tile can't be the bench's own cell (its
ports are more than A and B).

For the bench's own cell (the one whose extraction signoff gives in
SIGNOFF_NETLIST) it puts the series branch in place of the
marker (chitank.bench.substitute) and runs an ngspice ac deck at 2.44 GHz on
the extraction: ext_l_nh, ext_q and ext_c_ff (Magic's capacitance of the
spiral's net). It writes each cell's pi subckt, L/Q table and .s2p into
SIGNOFF_DIR, and exits non-zero when a cell can't be read or a run fails.

    python3 -m chitank.bench.model CELLS_TOML GDS_DIR CELL
"""
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from chitank import cells as cells_mod
from chitank import tech
from chitank.bench import BenchError, corner_of_env, env
from chitank.bench.substitute import substitute
from chitank.check import spiral as spiral_check
from chitank.inductor import ModelError, pi, writers

F_HZ = pi.F_DESIGN_HZ
SECTIONS = 4
NGSPICE_TIMEOUT_S = 600


def tag(name):
    return name[len("spiral_"):] if name.startswith("spiral_") else name


def spirals_of(cells):
    """(cell name, spiral) of every spiral cell and of every tile cell's spiral, in file order."""
    out = []
    for c in cells:
        prim = getattr(c, "primitive", "")
        if prim.startswith("spiral_"):
            out.append((c.name, c))
        elif prim == "tile":
            out.append((c.name, c.spiral))
    return out


def footprint_um(readback):
    """The spiral's footprint as the shield check takes it: the bounding box of
    the turns' centrelines grown by w/2, um."""
    turns = [s for s in readback.segments if s.role == "turn"]
    xs = [p[0] for s in turns for p in (s.start, s.end)]
    ys = [p[1] for s in turns for p in (s.start, s.end)]
    h = readback.w_um / 2
    return (min(xs) - h, min(ys) - h, max(xs) + h, max(ys) + h)


def spiral_part_gds(gds, readback, out_path):
    """Write the spiral's part of a tile's GDS to out_path (one top cell):
    met4, via4, met5, the met5 marker, and the met1 pieces that reach into the
    spiral's footprint with everything joined to them on met1."""
    layers = tech.gds_layers(keys=("met1", "met4", "via4", "met5", "met5_marker"))
    src = db.Layout()
    src.read(str(gds))
    top = src.top_cells()[0]
    out = db.Layout()
    out.dbu = src.dbu
    cell = out.create_cell(f"{top.name}_spiral")
    fp = db.Box(*(round(v / src.dbu) for v in footprint_um(readback)))
    for key, (layer, datatype) in layers.items():
        li = src.find_layer(layer, datatype)
        if li is None:
            continue
        region = db.Region(top.begin_shapes_rec(li))
        if key == "met1":
            region = region.merged().interacting(db.Region(fp))
        cell.shapes(out.layer(layer, datatype)).insert(region)
    out.write(str(out_path))
    return Path(out_path)


def model_of_cell(spiral, gds_dir, res, cap, temp_c, cell_name=None, work_dir=None):
    """The pi model of a spiral read back from its cell's GDS. cell_name: the
    cell whose GDS holds it (a tile's; default the spiral's own cell), whose
    name the model then carries; work_dir: where a shielded tile's spiral part
    is written for the shield check (default: beside the GDS)."""
    name = cell_name or spiral.name
    gds = Path(gds_dir) / f"{name}.gds"
    rb = spiral_check.read_back(gds)
    diffs = spiral_check.compare(rb, spiral)
    if diffs:
        raise BenchError(f"{name}: the layout read back differs from the cell's parameters: "
                         + "; ".join(diffs))
    shield_gds = gds
    if name != spiral.name and getattr(spiral, "shield", None) is not None:
        shield_gds = spiral_part_gds(gds, rb, Path(work_dir or gds.parent) / f"{name}_spiral.gds")
    m = pi.of_spiral(spiral, res, cap, temp_c, segments=rb.segments, gds=shield_gds)
    return m if name == spiral.name else dataclasses.replace(m, name=name)


def run_ngspice(deck_path, log_path):
    try:
        r = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT_S, cwd=deck_path.parent)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s on {deck_path}") from None
    Path(log_path).write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^\s*Error\b|\berror:", r.stdout + r.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck_path} (exit {r.returncode}); see {log_path}")
    vals = {}
    for key in ("ext_zr", "ext_zi"):
        m = re.search(r"^\s*" + key + r"\s*=\s*([-+\d.eE]+)", r.stdout, re.M)
        if not m:
            raise BenchError(f"ngspice printed no {key}; see {log_path}")
        vals[key] = float(m.group(1))
    return vals


def extracted_run(model, cell, netlist_path, header_path, out_dir):
    text = Path(netlist_path).read_text()
    branch_name = f"{cell}_series"
    branch = writers.subckt_series(model, F_HZ, SECTIONS, name=branch_name)
    new, spiral_net, other_net, c_spiral = substitute(text, cell, branch, branch_name, SECTIONS)
    net_path = (out_dir / "cells_with_branch.spice").resolve()
    header_path = Path(header_path).resolve()
    net_path.write_text(new)
    ports = _ports(new, cell)
    if sorted(ports) != ["A", "B"]:
        raise BenchError(f"{cell} has ports {ports}, not A and B")
    deck = out_dir / "ext_ac.sp"
    drive = " ".join("a" if p == "A" else "0" for p in ports)
    deck.write_text(
        f"* model bench: {cell} as extracted, series branch in {SECTIONS} sections\n"
        f".include {header_path}\n.include {net_path}\n"
        f"X1 {drive} {cell}\nI1 0 a dc 0 ac 1\n"
        ".control\nset num_threads=1\n"
        f"ac lin 1 {F_HZ:g} {F_HZ:g}\n"
        "let ext_zr = real(v(a))\nlet ext_zi = imag(v(a))\nprint ext_zr ext_zi\n.endc\n.end\n")
    v = run_ngspice(deck, out_dir / "ext_ac.log")
    z = complex(v["ext_zr"], v["ext_zi"])
    if z.real <= 0:
        raise BenchError(f"{cell}: Re(Z) = {z.real:g} ohm from the extracted run: not a lossy inductor")
    return z.imag / (2 * math.pi * F_HZ) * 1e9, z.imag / z.real, c_spiral


def worst_disagreement(models):
    """(l_disagree_pct, name) of the model whose Mohan and Greenhouse disagree most."""
    worst = None
    for m in models:
        if worst is None or m.l_disagree_pct > worst[0]:
            worst = (m.l_disagree_pct, m.name)
    if worst is None:
        raise BenchError("no model to compare")
    return worst


def _ports(text, cell):
    for line in text.replace("\n+", " ").splitlines():
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    raise BenchError(f"no .subckt {cell}")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    cells_toml, gds_dir, bench_cell = argv
    try:
        res, cap, temp_c = corner_of_env()
        out_dir = Path(env("SIGNOFF_DIR"))
        out_dir.mkdir(parents=True, exist_ok=True)
        cells = cells_mod.load(cells_toml)
        spirals = spirals_of(cells)
        if not spirals:
            raise BenchError(f"no spiral cell in {cells_toml}")
        if bench_cell not in [c.name for c in cells if getattr(c, "primitive", "").startswith("spiral_")]:
            raise BenchError(f"the bench's cell {bench_cell} is not a spiral of {cells_toml}")
        models = []
        for name, sp in spirals:
            m = model_of_cell(sp, gds_dir, res, cap, temp_c, cell_name=name, work_dir=out_dir)
            t = tag(name)
            print(f"{t}_l_nh = {m.ls_nh:.5g}")
            print(f"{t}_l_mohan_nh = {m.l_mohan_nh:.5g}")
            print(f"{t}_l_disagree_pct = {m.l_disagree_pct:.4g}")
            print(f"{t}_q = {m.q(F_HZ):.4g}")
            print(f"{t}_srf_ghz = {m.srf_hz() / 1e9:.4g}")
            print(f"{t}_cox_ff = {m.cox_f * 1e15:.5g}")
            if m.cox_shield_f > 0:
                print(f"{t}_cox_shield_ff = {m.cox_shield_f * 1e15:.5g}")
                print(f"{t}_shield_coverage = {m.shield_coverage:.4g}")
            print(f"{t}_rdc_ohm = {m.rdc_ohm:.5g}")
            (out_dir / f"{name}_pi.spice").write_text(writers.subckt_pi(m, F_HZ))
            freqs = writers.log_freqs_hz(1e8, 2e10)
            (out_dir / f"{name}.txt").write_text(writers.table(m, freqs))
            (out_dir / f"{name}.s2p").write_text(writers.touchstone(m, freqs))
            models.append(m)
            if name == bench_cell:
                bench_model = m
        print(f"l_disagree_pct = {worst_disagreement(models)[0]:.4g}")
        l_ext, q_ext, c_ext = extracted_run(bench_model, bench_cell, env("SIGNOFF_NETLIST"),
                                            env("SIGNOFF_HEADER"), out_dir)
        print(f"ext_l_nh = {l_ext:.5g}")
        print(f"ext_q = {q_ext:.4g}")
        print(f"ext_c_ff = {c_ext * 1e15:.5g}")
        print(f"ext_cox_ff = {bench_model.cox_f * 1e15:.5g}")
    except (BenchError, ModelError, spiral_check.SpiralCheckError, cells_mod.CellsError, OSError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
