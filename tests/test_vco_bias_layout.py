"""vco_bias and vco_tail: the schematic reader, the sizes it gives, and both cells built and checked."""
import re
from pathlib import Path

import pytest

from chitank import cells as cells_mod
from chitank.build import build_cell
from chitank.check import guard_ring
from chitank.primitives import ParameterError
from chitank.primitives.vco_bias import NETS, VcoBias, VcoTail
from chitank.schematic import Schematic, SchematicError
from layout_runs import kit_klayout_drc, magic_full_drc, netgen_lvs
from xschem_run import xschem_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BIAS_SCH = ROOT / "designs" / "vco" / "vco_bias.sch"
TAIL_SCH = ROOT / "designs" / "vco" / "vco_tail.sch"


def attributes(path):
    """{name: {key: value}} of the C lines, read here apart from chitank.schematic."""
    out = {}
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"C \{\S+\} .*? \{(.*)\}", line)
        if m:
            attrs = dict(token.split("=", 1) for token in m.group(1).split())
            out[attrs["name"]] = attrs
    return out


# ---------------------------------------------------------------- the reader

def test_reader_gives_every_instance():
    sch = Schematic(TAIL_SCH)
    assert set(sch.instances) == set(attributes(TAIL_SCH))
    assert sch.device("MT").symbol == "sky130_fd_pr/pfet_01v8.sym"
    assert sch.device("MT").attributes == attributes(TAIL_SCH)["MT"]


@pytest.mark.parametrize("case, words", [
    ("vco_tail_garbled.sch", "instance line not read"),
    ("vco_tail_twice.sch", "MD is named twice"),
    ("vco_tail_quoted.sch", "quoted value"),
])
def test_reader_refuses(case, words):
    with pytest.raises(SchematicError, match=words):
        Schematic(CASES / case)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="no such file"):
        Schematic(tmp_path / "vco_tail.sch")


def test_absent_device_refused():
    with pytest.raises(SchematicError, match="no device MT"):
        Schematic(CASES / "vco_tail_absent.sch").device("MT")
    with pytest.raises(ParameterError, match="no device MT"):
        VcoTail(CASES / "vco_tail_absent.sch")


# ---------------------------------------------------------------- sizes

def kit_size(model):
    """A size in a kit model's name: res_xhigh_po_0p69 -> 0.69, pnp_05v5_W3p40L3p40 -> (3.4, 3.4)."""
    sizes = [float(s.replace("p", ".")) for s in re.findall(r"\d+p\d+", model)]
    return sizes[0] if len(sizes) == 1 else tuple(sizes)


def test_bias_sizes_are_the_schematics():
    bias, a = VcoBias(BIAS_SCH), attributes(BIAS_SCH)
    assert set(bias.mos) | {"MN3", "MN4"} == {name for name in a if name.startswith("M")}
    for name, mos in bias.mos.items():
        assert (mos.w_um, mos.l_um, mos.nf, mos.m) == (float(a[name]["W"]), float(a[name]["L"]),
                                                       int(a[name]["mult"]), 1)
        assert mos.model.endswith("__" + a[name]["model"])
    sink = bias.sink
    assert (sink.w_um, sink.l_um, sink.nf) == (float(a["MN3"]["W"]), float(a["MN3"]["L"]), int(a["MN3"]["mult"]))
    assert sink.ratio * sink.nf == int(a["MN4"]["mult"])
    assert sink.model.endswith("__" + a["MN4"]["model"])
    for k in ("A", "B"):
        res = bias.devices.res[k]
        assert (res.w_um, res.l_um, res.segments) == (kit_size(a[f"R{k}1"]["model"]), float(a[f"R{k}1"]["L"]), 2)
    group = bias.devices.group
    assert (group.w_um, group.l_um) == kit_size(a["Q8"]["model"])
    assert group.count == int(a["Q8"]["m"])


def test_tail_sizes_are_the_schematics():
    mirror, a = VcoTail(TAIL_SCH).mirror, attributes(TAIL_SCH)
    assert (mirror.w_um, mirror.l_um, mirror.nf) == (float(a["MD"]["W"]), float(a["MD"]["L"]), int(a["MD"]["mult"]))
    assert mirror.ratio * mirror.nf == int(a["MT"]["mult"])
    assert mirror.model.endswith("__" + a["MT"]["model"])


@pytest.mark.parametrize("case, words", [
    ("vco_tail_unequal_w.sch", "MD .* and MT .* differ"),
    ("vco_tail_odd_ratio.sch", "ratio = 3 is odd"),
    ("vco_tail_fractional_ratio.sch", "no whole ratio"),
])
def test_mirror_refusals(case, words):
    with pytest.raises(ParameterError, match=words):
        VcoTail(CASES / case)


def test_cells_file(tmp_path):
    cells = cells_mod.load(ROOT / "designs" / "vco" / "cells.toml")
    assert [(c.name, c.ports) for c in cells] == [("vco_bias", ["VDDB", "ISINK", "VSS"]),
                                                  ("vco_tail", ["VDD", "IN", "TAIL"])]
    twice = tmp_path / "cells.toml"
    twice.write_text('kit = "sky130"\n' + f'[[cell]]\nprimitive = "vco_tail"\nschematic = "{TAIL_SCH}"\n' * 2)
    with pytest.raises(cells_mod.CellsError, match="vco_tail is listed twice"):
        cells_mod.load(twice)


@pytest.mark.parametrize("cls", [VcoBias, VcoTail])
def test_ports_labelled_in_order(cls):
    cell = cls(BIAS_SCH if cls is VcoBias else TAIL_SCH)
    lines = cell.draw().lines
    ports = [(re.match(r"label (\S+) ", a).group(1), b) for a, b in zip(lines, lines[1:]) if b.startswith("port make")]
    assert ports == [(p, f"port make {k}") for k, p in enumerate(cell.ports, 1)]
    assert cell.schematic() is None


# ---------------------------------------------------------------- the built cells

def dummy_lines(cell):
    """The rows' shorted dummies: signoff's LVS drops them, netgen alone does not."""
    def net(part, port):
        return next(n for n, pins in NETS.items() if (part, port) in pins)

    if isinstance(cell, VcoTail):
        rows = [("MD", cell.mirror, "VDD", "VDD")]
    else:
        rows = [(name, mos, net(name, "S"), net(name, "B")) for name, mos in cell.mos.items()]
        rows.append(("MN3", cell.sink, "VSS", "VSS"))
    return [f"X{name}_DUMMY {s} {s} {s} {b} {row.model} L={row.l_um:g} W={row.w_um:g} nf=1 m={2 * row.dummies}"
            for name, row, s, b in rows]


SOURCES = {"vco_bias": (VcoBias, BIAS_SCH), "vco_tail": (VcoTail, TAIL_SCH)}
CELLS = list(SOURCES)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The folder and build(name): a cell and its LVS netlist, built on first use, so
    that a cell its generator refuses fails its own tests and not the other's."""
    out = tmp_path_factory.mktemp("vco")
    done = {}

    def build(name):
        if name not in done:
            cls, sch = SOURCES[name]
            cell = cls(sch)
            build_cell(cell, out)
            text = xschem_netlist(sch, out / "xschem").read_text()
            lvs = out / "xschem" / f"{cell.name}_lvs.spice"
            lvs.write_text(text.replace("\n.ends", "\n" + "\n".join(dummy_lines(cell)) + "\n.ends"))
            done[name] = (cell, lvs)
        return done[name]

    return out, build


@pytest.mark.parametrize("name", CELLS)
def test_build_writes_no_schematic(built, name):
    out, build = built
    build(name)
    assert (out / "gds" / f"{name}.gds").is_file()
    assert not (out / "spice" / f"{name}.spice").exists()


@pytest.mark.parametrize("name", CELLS)
def test_magic_full_drc_is_clean(built, name):
    out, build = built
    count, why = magic_full_drc(out, build(name)[0])
    assert count == 0, why


@pytest.mark.parametrize("name", CELLS)
def test_kit_klayout_drc_is_clean(built, name):
    out, build = built
    assert not kit_klayout_drc(out, build(name)[0])


@pytest.mark.parametrize("name", CELLS)
def test_netgen_lvs_matches_the_xschem_netlist(built, name):
    out, build = built
    cell, lvs = build(name)
    report = netgen_lvs(out, cell, lvs)
    assert "Final result: Circuits match uniquely." in report, report[-3000:]


@pytest.mark.parametrize("name, groups", [("vco_bias", 20), ("vco_tail", 1)])
def test_guard_ring_check_passes(built, name, groups):
    out, build = built
    build(name)
    result = guard_ring.check(str(out / "gds" / f"{name}.gds"))
    assert not result.errors, result.errors
    assert len(result.groups) == groups
