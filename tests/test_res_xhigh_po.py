"""chitank.primitives.res_xhigh_po: the 2 kohm/sq poly resistor's widths and
rules, refusals, what Magic extracts from it, and its resistance from the
kit's sheet resistance and end terms against ngspice on the kit's model."""
import re

import pytest

from chitank import mimrules, tech
from chitank.build import build_cell, run_magic
from chitank.cells import CellsError, load
from chitank.magic import Tcl
from chitank.primitives import ParameterError
from chitank.primitives.res_xhigh_po import ResXhighPo, kit_widths_um
from spicerun import run_ngspice

CELL = ResXhighPo(0.35, 3.5)


def kit_file(*parts):
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined"
    path = path.joinpath(*parts)
    assert path.is_file(), f"the kit's file is missing: {path}"
    return path


def grid_um():
    return tech.grid_um()


def l_min_um(w_um):
    """The shortest l: a body as long as the uhrpoly width rule, plus what Magic adds."""
    return round(mimrules.rules()["uhrpoly_width_um"]
                 + mimrules.extracted_length_offset_um(mimrules.UHRPOLY, w_um), 6)


# ------------------------------------------------------------ the kit's widths and Magic's devices


def test_kit_widths_read_from_the_models():
    widths = kit_widths_um()
    assert len(widths) >= 2
    for w, name in widths.items():
        assert name == f"{mimrules.XHIGH_PO_DEVICE}_{w:.2f}".replace(".", "p")
        assert abs(w / grid_um() - round(w / grid_um())) < 1e-6


def test_magic_extracts_each_kit_width_as_the_kits_subcircuit():
    """For every width the kit models, Magic's extract section names the same
    subcircuit, three terminals (the ends and the substrate), and adds a
    length to l."""
    for w, name in kit_widths_um().items():
        got, rest = mimrules.extracted_device(mimrules.UHRPOLY, w)
        assert got == name
        assert rest.split()[0] == mimrules.XPC
        assert "nwell,pwell,space/w" in rest.split()
        assert mimrules.extracted_length_offset_um(mimrules.UHRPOLY, w) > 0


def test_rules_read_from_the_tech_file():
    r = mimrules.rules()
    for key in ("uhrpoly_width_um", "xpc_width_um", "xpc_extend_um", "precision_res_space_um"):
        assert r[key] > 0 and abs(r[key] / grid_um() - round(r[key] / grid_um())) < 1e-6, key
    assert r["xpc_area_um2"] > 0
    # the narrowest kit width meets the body and contact width rules
    assert min(kit_widths_um()) >= max(r["uhrpoly_width_um"], r["xpc_width_um"]) - 1e-9


def test_kit_widths_of_a_model_file_without_them(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(".subckt other a b\nR1 a b 1\n.ends other\n")
    with pytest.raises(tech.KitError, match="res_xhigh_po"):
        kit_widths_um(str(path))


# ------------------------------------------------------------ refusals


def test_width_not_in_the_kits_list_refused():
    widths = sorted(kit_widths_um())
    between = round((widths[0] + widths[1]) / 2 / grid_um()) * grid_um()
    for w in (round(widths[0] - grid_um(), 6), round(widths[0] + grid_um(), 6), between, 1.0):
        with pytest.raises(ParameterError, match="not one of the kit's widths"):
            ResXhighPo(w, 3.5)


@pytest.mark.parametrize("w", sorted(kit_widths_um()))
def test_every_kit_width_at_the_shortest_length_accepted(w):
    res = ResXhighPo(w, l_min_um(w))
    assert res.body_length_um() == pytest.approx(mimrules.rules()["uhrpoly_width_um"])


def test_length_one_grid_step_under_the_rule_refused():
    w = min(kit_widths_um())
    with pytest.raises(ParameterError, match=r"P\+ poly\.1a"):
        ResXhighPo(w, round(l_min_um(w) - grid_um(), 6))


@pytest.mark.parametrize("l", [3.502, 3.5001])
def test_off_grid_refused(l):
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        ResXhighPo(0.35, l)


@pytest.mark.parametrize("bad", ["0.35", None, False, float("nan"), float("-inf"), (0.35,)])
def test_garbled_parameter_refused(bad):
    with pytest.raises(ParameterError):
        ResXhighPo(bad, 3.5)
    with pytest.raises(ParameterError):
        ResXhighPo(0.35, bad)


def test_nokit_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "nokit"\n[[cell]]\nprimitive = "res_xhigh_po"\nw = 0.35\nl = 3.5\n')
    with pytest.raises(CellsError, match="nokit"):
        load(path)


def test_cells_file_refuses_a_width_off_the_list(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "sky130"\n[[cell]]\nprimitive = "res_xhigh_po"\nw = 0.5\nl = 3.5\n')
    with pytest.raises(CellsError, match="not one of the kit's widths"):
        load(path)


# ------------------------------------------------------------ geometry


def test_boxes():
    r = mimrules.rules()
    body, lo, hi = CELL.boxes()
    assert body[0] == mimrules.UHRPOLY and lo[0] == hi[0] == mimrules.XPC
    assert body[4] - body[2] == pytest.approx(CELL.l_um - CELL.dl_um())
    for c in (lo, hi):
        assert c[3] - c[1] == pytest.approx(CELL.w_um)
        assert c[4] - c[2] >= r["xpc_extend_um"] - 1e-9
        assert (c[3] - c[1]) * (c[4] - c[2]) >= r["xpc_area_um2"] - 1e-9
    assert lo[4] == body[2] and hi[2] == body[4]


def test_paint_at_an_offset():
    t = Tcl("moved")
    ends = CELL.paint(t, 4.0, -1.5)
    for (la, *a), (lb, *b) in zip(CELL.boxes(), CELL.boxes(4.0, -1.5)):
        assert la == lb and [round(v - u, 6) for u, v in zip(a, b)] == [4.0, -1.5, 4.0, -1.5]
    assert ends["R1"] == tuple(CELL.boxes(4.0, -1.5)[1][1:])
    assert ends["R2"] == tuple(CELL.boxes(4.0, -1.5)[2][1:])


# ------------------------------------------------------------ Magic


def magic_netlist(mag_dir, cell_name):
    tcl = mag_dir / f"extract_{cell_name}.tcl"
    tcl.write_text(f"drc off\nload {cell_name} -silent\nselect top cell\nextract all\n"
                   "ext2spice lvs\next2spice\nquit -noprompt\n")
    run_magic(tcl, mag_dir)
    return (mag_dir / f"{cell_name}.spice").read_text()


def device_words(netlist):
    """Each X line's model and parameters, and its first two nets sorted (a
    resistor's ends may swap)."""
    out = []
    for ln in netlist.splitlines():
        if ln.startswith("X"):
            words = ln.split()
            out.append((sorted(words[1:3]), words[4:]))
    return out


@pytest.mark.parametrize("w, l", [(0.35, 3.5), (1.41, 7.005)])
def test_magic_extracts_what_the_schematic_says(tmp_path, w, l):
    cell = ResXhighPo(w, l)
    build_cell(cell, tmp_path)
    net = magic_netlist(tmp_path / "mag", cell.name)
    got = device_words(net)
    want = device_words(cell.schematic())
    assert len(got) == 1 and got == want, (net, cell.schematic())
    # the third terminal is the substrate
    x = [ln for ln in net.splitlines() if ln.startswith("X")][0].split()
    assert x[3] == "VSUBS"


def test_two_resistors_painted_at_a_pitch(tmp_path):
    """Two resistors side by side, the precision resistor spacing (poly.2)
    apart: two devices, no DRC error in Magic's full rules."""
    r = mimrules.rules()
    res = CELL
    pitch = round(res.w_um + r["precision_res_space_um"], 6)
    t = Tcl("two_res")
    for i, x in enumerate((0.0, pitch)):
        ends = res.paint(t, x, 0.0)
        t.port(f"A{i}", mimrules.LI, *ends["R1"], 2 * i + 1)
        t.port(f"B{i}", mimrules.LI, *ends["R2"], 2 * i + 2)
    mag = tmp_path / "mag"
    mag.mkdir()
    (mag / "two_res.tcl").write_text(t.text())
    run_magic(mag / "two_res.tcl", mag)
    got = device_words(magic_netlist(mag, "two_res"))
    assert sorted(got) == [(["A0", "B0"], [res.device, f"l={res.l_um:g}"]),
                           (["A1", "B1"], [res.device, f"l={res.l_um:g}"])]
    drc = mag / "drc.tcl"
    drc.write_text("drc off\nload two_res -silent\nselect top cell\ndrc style drc(full)\n"
                   "drc on\ndrc check\ndrc catchup\nputs \"DRC COUNT [drc list count total]\"\n"
                   "quit -noprompt\n")
    out = run_magic(drc, mag)
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, out


# ------------------------------------------------------------ resistance: kit formula against ngspice


def tt_value(name):
    """A .param of the kit's corner files, {A+corner_factor*B}, at the tt
    section's corner_factor (the Monte-Carlo term is zero: MC_PR_SWITCH=0)."""
    lib = kit_file("sky130.lib.spice").read_text()
    tt = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt", lib, re.M | re.S)
    assert tt, "no .lib tt in the kit's sky130.lib.spice"
    cf = re.search(r"^\.param corner_factor\s*=\s*([-0-9.e+]+)", tt.group(1), re.M)
    mc = re.search(r"^\.param MC_PR_SWITCH\s*=\s*([-0-9.e+]+)", tt.group(1), re.M)
    assert cf and mc and float(mc.group(1)) == 0
    files = re.findall(r"^\.include\s+(continuous/parameters_\S+)", tt.group(1), re.M)
    for f in files:
        text = kit_file(*f.split("/")).read_text()
        m = re.search(r"^\.param\s+" + name + r"\s*=\s*\{([-0-9.e+]+)\+corner_factor\*([-0-9.e+]+)\}",
                      text, re.M)
        if m:
            return float(m.group(1)) + float(cf.group(1)) * float(m.group(2))
    pytest.fail(f"no .param {name} in the tt section's parameter files {files}")


NUM = r"([0-9.]+)"


def model_terms():
    """The constants of the kit's sky130_fd_pr__res_xhigh_po subcircuit, read
    from its .param lines: leff = l - a; weff = w - b + 2 polycd; the
    narrow-width term c max(d - w, 0); rhead0 = e / (weff - c max(d - w, 0) + f);
    and the two .models' tnom."""
    text = kit_file("continuous", "models_resistors.spice").read_text()
    sub = re.search(r"^\.subckt\s+" + mimrules.XHIGH_PO_DEVICE + r"\s(.*?)^\.ends", text, re.M | re.S)
    assert sub, "no res_xhigh_po subcircuit in the kit's resistor models"
    body = sub.group(1).replace(" ", "")
    leff = re.search(r"leff=\{l-" + NUM + r"\}", body)
    weff = re.search(r"weff=\{w-" + NUM + r"\+2\*sw_polycd\}", body)
    head = re.search(r"rhead0=\{" + NUM + r"/\(weff-" + NUM + r"\*max\(" + NUM + r"-w,0\)\+" + NUM + r"\)\}",
                     body)
    rb = re.search(r"rbody0=\{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-" + NUM + r"\*max\("
                   + NUM + r"-w,0\)\)\}", body)
    rh = re.search(r"rhead=\{rhead0\*sw_poly_head_res\*", body)
    tn = re.findall(r"^\.model(?:resbody|reshead)r.*tnom=" + NUM, body, re.M)
    assert leff and weff and head and rb and rh and len(tn) == 2, body
    assert head.group(2) == rb.group(1) and head.group(3) == rb.group(2)
    assert tn[0] == tn[1]
    return {"dl": float(leff.group(1)), "dw": float(weff.group(1)), "e": float(head.group(1)),
            "c": float(head.group(2)), "d": float(head.group(3)), "f": float(head.group(4)),
            "tnom": float(tn[0])}


def kit_r_ohm(w_um, l_um):
    """Body rs leff / w' plus two heads e / (w' + f), w' = weff - c max(d - w, 0),
    at the models' tnom and near zero bias (the kit's voltage terms then vanish)."""
    t = model_terms()
    rs_ohm_sq = tt_value("sw_sky130_fd_pr__res_xhigh_po_rs")
    head_scale = tt_value("sw_poly_head_res")
    polycd = tt_value("sw_polycd")
    leff = l_um - t["dl"]
    weff = w_um - t["dw"] + 2 * polycd
    wn = weff - t["c"] * max(t["d"] - w_um, 0)
    return rs_ohm_sq * leff / wn + 2 * t["e"] / (wn + t["f"]) * head_scale


def ngspice_r_ohm(cell, tmp_path):
    """One instance of the device the schematic names, its substrate at 0 V,
    10 mV across it, the kit's tt models at the models' tnom."""
    lib = kit_file("sky130.lib.spice")
    res_models = kit_file("rescap", "sky130_fd_pr__model__res.model.spice")
    v = 0.01
    deck = tmp_path / f"{cell.name}_r.sp"
    deck.write_text(
        f"* {cell.name}: resistance of one sky130_fd_pr__res_xhigh_po, kit tt models\n"
        f".lib {lib} tt\n.include {res_models}\n.temp {model_terms()['tnom']:g}\n"
        f"XR1 a 0 0 {cell.device} l={cell.l_um:g}\nV1 a 0 dc {v:g}\n"
        ".control\nset num_threads=1\nop\n"
        f"let r_ohm = {v:g} / -i(V1)\nprint r_ohm\n.endc\n.end\n")
    out = run_ngspice(deck)
    m = re.search(r"^r_ohm\s*=\s*([-0-9.e+]+)", out, re.M)
    assert m, out
    return float(m.group(1))


@pytest.mark.parametrize("w, l", [(0.35, 3.5), (0.69, 10), (5.73, 12)])
def test_resistance_kit_formula_against_ngspice(tmp_path, w, l):
    cell = ResXhighPo(w, l)
    r_kit = kit_r_ohm(w, l)
    r_sim = ngspice_r_ohm(cell, tmp_path)
    assert r_sim == pytest.approx(r_kit, rel=0.02), (r_sim, r_kit)


# ------------------------------------------------------------ segments in series


def test_segments_default_to_one_and_keep_the_name():
    assert CELL.segments == 1 and CELL.name == "res_xhigh_po_w0p35_l3p5"
    assert ResXhighPo(0.35, 3.5, 1).name == CELL.name
    assert ResXhighPo(0.35, 3.5, 3).name == "res_xhigh_po_w0p35_l3p5_s3"
    assert ResXhighPo.defaults == {"segments": 1} and "segments" in ResXhighPo.keys


def test_segments_below_one_refused():
    ResXhighPo(0.35, 3.5, 1)
    for bad in (0, -1):
        with pytest.raises(ParameterError, match="below 1"):
            ResXhighPo(0.35, 3.5, bad)


@pytest.mark.parametrize("bad", [2.0, "2", True, None, 1.5])
def test_garbled_segments_refused(bad):
    with pytest.raises(ParameterError, match="not a whole number"):
        ResXhighPo(0.35, 3.5, bad)


def test_cells_file_takes_segments(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "sky130"\n[[cell]]\nprimitive = "res_xhigh_po"\nw = 0.69\nl = 3.5\nsegments = 4\n'
                    '[[cell]]\nprimitive = "res_xhigh_po"\nw = 0.69\nl = 3.5\n')
    four, one = load(path)
    assert (four.segments, one.segments) == (4, 1)


@pytest.mark.parametrize("segments", [2, 3, 4])
def test_segments_side_by_side_at_the_resistor_pitch(segments):
    r = mimrules.rules()
    res = ResXhighPo(0.69, 3.5, segments)
    boxes = res.boxes(1.0, 2.0)
    assert len(boxes) == 3 * segments
    bodies = [b for b in boxes if b[0] == mimrules.UHRPOLY]
    assert [round(b[1] - 1.0, 6) for b in bodies] == [round(i * (0.69 + r["precision_res_space_um"]), 6)
                                                      for i in range(segments)]
    assert all(b[2] == 2.0 and b[4] - b[2] == pytest.approx(res.body_length_um()) for b in bodies)
    assert res.width_um() == pytest.approx(bodies[-1][3] - bodies[0][1])
    assert res.height_um() == pytest.approx(res.body_length_um() + 2 * res.contact_length_um())


@pytest.mark.parametrize("segments", [1, 2, 3, 4, 5])
def test_straps_make_one_series_path(segments):
    """Each strap covers two neighbouring contacts at one end, alternately
    top and bottom; following the straps from R1 through every body ends on
    R2, and no contact is strapped twice."""
    res = ResXhighPo(0.69, 3.5, segments)
    boxes = res.boxes()
    straps = res.strap_boxes()
    assert len(straps) == segments - 1
    lower = [tuple(boxes[3 * i + 1][1:]) for i in range(segments)]
    upper = [tuple(boxes[3 * i + 2][1:]) for i in range(segments)]

    def covers(s, c):
        return s[1] <= c[0] and c[2] <= s[3] and s[2] <= c[1] and c[3] <= s[4]
    used = [c for s in straps for c in lower + upper if covers(s, c)]
    assert len(used) == len(set(used)) == 2 * (segments - 1)
    ends = res.end_boxes()
    at, seg = ends["R1"], 0
    assert at == lower[0]
    for _ in range(segments):
        far = upper[seg] if at == lower[seg] else lower[seg]
        strap = [s for s in straps if covers(s, far)]
        if not strap:
            break
        nxt = [c for c in lower + upper if covers(strap[0], c) and c != far][0]
        seg, at = (lower + upper).index(nxt) % segments, nxt
    assert far == ends["R2"] and seg == segments - 1
    assert ends["R2"] == (upper if segments % 2 else lower)[-1]


def test_schematic_of_segments():
    res = ResXhighPo(0.69, 7.925, 3)
    text = res.schematic()
    assert f".subckt {res.name} R1 R2\n" in text
    assert (f"XR1 R1 J1 SUB {res.device} l=7.925\nXR2 J1 J2 SUB {res.device} l=7.925\n"
            f"XR3 J2 R2 SUB {res.device} l=7.925\n") in text
    assert res.device_lines(("A", "B"), "C", "XQ", "N") == [f"XQ1 A N1 C {res.device} l=7.925",
                                                            f"XQ2 N1 N2 C {res.device} l=7.925",
                                                            f"XQ3 N2 B C {res.device} l=7.925"]


def chain(devices, ends):
    """The nets of a series chain of two-terminal devices from ends[0]:
    every device used once, ending on ends[1]; None if they do not chain."""
    left = list(devices)
    at, path = ends[0], [ends[0]]
    while left:
        nxt = [d for d in left if at in d]
        if len(nxt) != 1:
            return None
        left.remove(nxt[0])
        at = nxt[0][1] if nxt[0][0] == at else nxt[0][0]
        path.append(at)
    return path if at == ends[1] else None


@pytest.mark.parametrize("w, l, segments", [(0.69, 3.5, 2), (0.35, 2.5, 3)])
def test_magic_extracts_the_segments_in_series(tmp_path, w, l, segments):
    """Magic's netlist: one device per segment, each w (the kit's subcircuit)
    and l, in one series chain from R1 to R2 on the substrate; full DRC clean."""
    cell = ResXhighPo(w, l, segments)
    build_cell(cell, tmp_path)
    net = magic_netlist(tmp_path / "mag", cell.name)
    xs = [ln.split() for ln in net.splitlines() if ln.startswith("X")]
    assert len(xs) == segments, net
    assert all(x[4:] == [cell.device, f"l={l:g}"] and x[3] == "VSUBS" for x in xs), net
    path = chain([tuple(x[1:3]) for x in xs], ("R1", "R2"))
    assert path and len(set(path)) == segments + 1, net
    want = device_words(cell.schematic())
    assert sorted(words for _nets, words in device_words(net)) == sorted(words for _nets, words in want)
    drc = tmp_path / "mag" / "drc.tcl"
    drc.write_text(f"drc off\nload {cell.name} -silent\nselect top cell\ndrc style drc(full)\n"
                   "drc on\ndrc check\ndrc catchup\nputs \"DRC COUNT [drc list count total]\"\n"
                   "quit -noprompt\n")
    out = run_magic(drc, tmp_path / "mag")
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, out
