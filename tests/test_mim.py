"""chitank.primitives.mim: the MIM capacitor's rules, refusals, what Magic
extracts from it, and its capacitance from the kit's parameters against
ngspice on the kit's model."""
import re

import pytest

from chitank import mimrules, tech
from chitank.build import build_cell, run_magic
from chitank.cells import CellsError, load
from chitank.magic import Tcl
from chitank.primitives import ParameterError
from chitank.primitives.mim import MimCap
from spicerun import run_ngspice

CELL = MimCap(20, 20)


def kit_file(*parts):
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined"
    path = path.joinpath(*parts)
    assert path.is_file(), f"the kit's file is missing: {path}"
    return path


def grid_um():
    return tech.grid_um()


# ------------------------------------------------------------ rules read from the kit


def test_rules_read_from_the_tech_file():
    r = mimrules.rules()
    for key in ("mim_width_um", "mim_space_um", "met3_mim_enclosure_um", "mim_mimcc_enclosure_um",
                "mim_unrelated_met3_space_um", "mimcc_width_um", "met4_mimcc_enclosure_um"):
        assert r[key] > 0, key
        # every rule value on the grid
        assert abs(r[key] / grid_um() - round(r[key] / grid_um())) < 1e-6, key


def test_rule_reader_on_a_made_up_tech_file(tmp_path):
    """The reader takes the number after the named types, scaled by the
    gdsii style's lambda over the drc scalefactor; a missing rule is refused."""
    text = ("tech\nend\ncifoutput\nstyle gdsii\n scalefactor 10 nanometers\n gridlimit 5\nend\n"
            "drc\n scalefactor 10\n width *mimcap 2500 \"MiM cap width < %d (capm.1)\"\n"
            " spacing *mimcap *mimcap 900 touching_ok \"MiM cap spacing < %d (capm.2a)\"\nend\n")
    path = tmp_path / "made_up.tech"
    path.write_text(text)
    got = tech.drc_rules((("w", "width", "capm.1", "*mimcap", None),
                          ("s", "spacing", "capm.2a", "*mimcap", "*mimcap")), str(path))
    assert got == {"w": pytest.approx(2.5), "s": pytest.approx(0.9)}
    with pytest.raises(tech.KitError, match="capm.3"):
        mimrules.rules(str(path))


def test_magic_extracts_the_kits_mim_from_mimcap():
    devices = mimrules.extracted_devices(mimrules.MIMCAP)
    name, cls, rest = devices[0]
    assert name == mimrules.MIM_DEVICE and cls == "csubcircuit"
    assert rest.split()[0].lstrip("*") in ("m3", "metal3")
    assert "w=w" in rest.split() and "l=l" in rest.split()


# ------------------------------------------------------------ refusals


def test_width_one_grid_step_under_the_rule_refused():
    wmin = mimrules.rules()["mim_width_um"]
    with pytest.raises(ParameterError, match=r"capm\.1"):
        MimCap(round(wmin - grid_um(), 6), 20)
    with pytest.raises(ParameterError, match=r"capm\.1"):
        MimCap(20, round(wmin - grid_um(), 6))


def test_width_at_the_rule_accepted():
    wmin = mimrules.rules()["mim_width_um"]
    cap = MimCap(wmin, wmin)
    assert cap.w_um == wmin and cap.l_um == wmin


@pytest.mark.parametrize("w", [20.002, 20.0001, 1.0025])
def test_off_grid_refused(w):
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        MimCap(w, 20)


@pytest.mark.parametrize("bad", ["20", None, True, float("nan"), float("inf"), [20]])
def test_garbled_parameter_refused(bad):
    with pytest.raises(ParameterError):
        MimCap(bad, 20)
    with pytest.raises(ParameterError):
        MimCap(20, bad)


def test_nokit_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "nokit"\n[[cell]]\nprimitive = "mim"\nw = 20\nl = 20\n')
    with pytest.raises(CellsError, match="nokit"):
        load(path)


def test_cells_file_loads_a_mim(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "sky130"\n[[cell]]\nprimitive = "mim"\nw = 20\nl = 10\n')
    (cell,) = load(path)
    assert isinstance(cell, MimCap) and cell.name == "mim_w20_l10"


# ------------------------------------------------------------ geometry


def test_boxes_keep_the_enclosures():
    r = mimrules.rules()
    m3, cap, cc, m4 = MimCap(20, 10).boxes()
    assert [b[0] for b in (m3, cap, cc, m4)] == ["metal3", "mimcap", "mimcc", "metal4"]
    assert cap[1:] == (0.0, 0.0, 20.0, 10.0)
    e3, ec, e4 = r["met3_mim_enclosure_um"], r["mim_mimcc_enclosure_um"], r["met4_mimcc_enclosure_um"]
    for a, b, e in ((m3, cap, e3), (cap, cc, ec), (m4, cc, e4)):
        assert b[1] - a[1] == pytest.approx(e) and b[2] - a[2] == pytest.approx(e)
        assert a[3] - b[3] == pytest.approx(e) and a[4] - b[4] == pytest.approx(e)


def test_paint_at_an_offset_moves_every_box():
    cap = MimCap(5, 7)
    here, there = cap.boxes(), cap.boxes(12.5, -3.0)
    for (la, *a), (lb, *b) in zip(here, there):
        assert la == lb
        assert [round(v - u, 6) for u, v in zip(a, b)] == [12.5, -3.0, 12.5, -3.0]
    t = Tcl("two")
    plates = cap.paint(t, 12.5, -3.0)
    assert set(plates) == {"C0", "C1"}
    assert plates["C0"] == tuple(there[3][1:]) and plates["C1"] == tuple(there[0][1:])
    assert [ln for ln in t.lines if ln.startswith("paint")] == [
        f"paint {b[0]}" for b in there]


# ------------------------------------------------------------ Magic


def magic_netlist(mag_dir, cell_name):
    tcl = mag_dir / f"extract_{cell_name}.tcl"
    tcl.write_text(f"drc off\nload {cell_name} -silent\nselect top cell\nextract all\n"
                   "ext2spice lvs\next2spice\nquit -noprompt\n")
    run_magic(tcl, mag_dir)
    return (mag_dir / f"{cell_name}.spice").read_text()


def device_lines(netlist):
    return [ln.split()[1:] for ln in netlist.splitlines() if ln.startswith("X")]


@pytest.mark.parametrize("w, l", [(20, 20), (10, 30)])
def test_magic_extracts_what_the_schematic_says(tmp_path, w, l):
    """Magic's device line, less its instance name, is the schematic's: the
    top plate first, w along x, l along y."""
    cell = MimCap(w, l)
    build_cell(cell, tmp_path)
    got = device_lines(magic_netlist(tmp_path / "mag", cell.name))
    want = device_lines(cell.schematic())
    assert len(got) == 1 and got == want, (got, want)


def test_two_caps_painted_at_a_pitch(tmp_path):
    """Two caps side by side, their mimcaps the metal3 enclosure plus the
    spacing to unrelated metal3 (capm.11) apart: two devices, no DRC error in
    Magic's full rules."""
    r = mimrules.rules()
    cap = MimCap(10, 10)
    pitch = cap.w_um + r["met3_mim_enclosure_um"] + r["mim_unrelated_met3_space_um"]
    t = Tcl("two_mims")
    for i, x in enumerate((0.0, pitch)):
        plates = cap.paint(t, x, 0.0)
        t.port(f"A{i}", mimrules.MET4, *plates["C0"], 2 * i + 1)
        t.port(f"B{i}", mimrules.MET3, plates["C1"][0], 0.0, x, cap.l_um, 2 * i + 2)
    mag = tmp_path / "mag"
    mag.mkdir()
    (mag / "two_mims.tcl").write_text(t.text())
    run_magic(mag / "two_mims.tcl", mag)
    lines = device_lines(magic_netlist(mag, "two_mims"))
    assert sorted(lines) == [["A0", "B0", mimrules.MIM_DEVICE, "l=10", "w=10"],
                             ["A1", "B1", mimrules.MIM_DEVICE, "l=10", "w=10"]]
    drc = mag / "drc.tcl"
    drc.write_text("drc off\nload two_mims -silent\nselect top cell\ndrc style drc(full)\n"
                   "drc on\ndrc check\ndrc catchup\nputs \"DRC COUNT [drc list count total]\"\n"
                   "quit -noprompt\n")
    out = run_magic(drc, mag)
    m = re.search(r"^DRC COUNT (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, out


# ------------------------------------------------------------ capacitance: kit formula against ngspice


def nominal_param(text, name):
    """A .param of the kit's corner files, {A+corner_factor*B} (the
    Monte-Carlo term is zero: MC_PR_SWITCH=0 at tt), at the tt section's
    corner_factor."""
    m = re.search(r"^\.param\s+" + name + r"\s*=\s*\{([-0-9.e+]+)\+corner_factor\*([-0-9.e+]+)\}",
                  text, re.M)
    assert m, f"no .param {name} = {{A+corner_factor*B}} in the kit's file"
    lib = kit_file("sky130.lib.spice").read_text()
    tt = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt", lib, re.M | re.S)
    assert tt, "no .lib tt in the kit's sky130.lib.spice"
    cf = re.search(r"^\.param corner_factor\s*=\s*([-0-9.e+]+)", tt.group(1), re.M)
    mc = re.search(r"^\.param MC_PR_SWITCH\s*=\s*([-0-9.e+]+)", tt.group(1), re.M)
    assert cf and mc and float(mc.group(1)) == 0
    return float(m.group(1)) + float(cf.group(1)) * float(m.group(2))


def kit_mim_c_f(w_um, l_um):
    """The kit model's own formula (its cap_mim_m3_1 subcircuit): C = ca (w +
    dw) (l + dw), dw in m scaled to um as the subcircuit does; ca and dw from
    the kit's nominal capacitor parameters."""
    model = kit_file("continuous", "models_capacitors.spice").read_text()
    sub = re.search(r"^\.subckt\s+" + mimrules.MIM_DEVICE + r"\b(.*?)^\.ends", model, re.M | re.S)
    assert sub, "no cap_mim_m3_1 subcircuit in the kit's capacitor models"
    body = sub.group(1).replace(" ", "")
    wc = re.search(r"wc=\{w\+sw_cap_mim_dw\*([0-9.e+]+)\}", body)
    lc = re.search(r"lc=\{l\+sw_cap_mim_dw\*([0-9.e+]+)\}", body)
    ca = re.search(r"carea=\{sw_cap_mim_ca\*wc\*lc\*", body)
    assert wc and lc and ca, body
    params = kit_file("continuous", "parameters_cap_nom.spice").read_text()
    ca_f_um2 = nominal_param(params, "sw_cap_mim_ca")
    dw_um = nominal_param(params, "sw_cap_mim_dw") * float(wc.group(1))
    assert float(wc.group(1)) == float(lc.group(1))
    return ca_f_um2 * (w_um + dw_um) * (l_um + dw_um)


def lin_mim_c_f(w_um, l_um):
    """Area and perimeter: camimc w l + cpmimc 2 (w + l), from the kit's
    typical res/cap parameters of the linear models (units farad/um^2 and
    farad/um, as the file states)."""
    text = kit_file("rescap", "res_typical__cap_typical__lin.spice").read_text()
    ca = re.search(r"^\+\s*camimc\s*=\s*([0-9.e+-]+)\s*;\s*Units:\s*farad/micrometer\^2", text, re.M)
    cp = re.search(r"^\+\s*cpmimc\s*=\s*([0-9.e+-]+)\s*;\s*Units:\s*farad/micrometer\b", text, re.M)
    assert ca and cp, "no camimc / cpmimc with their units in the kit's typical linear parameters"
    return float(ca.group(1)) * w_um * l_um + float(cp.group(1)) * 2 * (w_um + l_um)


def ngspice_c_f(cell, tmp_path):
    """One instance of the cell's schematic, the kit's tt models, an ac run at 1 MHz."""
    lib = kit_file("sky130.lib.spice")
    f_hz = 1e6
    deck = tmp_path / f"{cell.name}_c.sp"
    deck.write_text(
        f"* {cell.name}: capacitance of one MIM, kit tt models\n"
        f".lib {lib} tt\n.temp 27\n"
        + cell.schematic()
        + f"X1 a 0 {cell.name}\nV1 a 0 dc 0 ac 1\n"
        ".control\nset num_threads=1\n"
        f"ac lin 1 {f_hz:g} {f_hz:g}\n"
        f"let c_f = -imag(i(V1)) / (2 * pi * {f_hz:g})\n"
        "print c_f\n.endc\n.end\n")
    out = run_ngspice(deck)
    m = re.search(r"^c_f\s*=\s*([-0-9.e+]+)", out, re.M)
    assert m, out
    return float(m.group(1))


@pytest.mark.parametrize("w, l", [(20, 20), (10, 30), (1, 1)])
def test_capacitance_kit_formula_against_ngspice(tmp_path, w, l):
    cell = MimCap(w, l)
    c_kit = kit_mim_c_f(w, l)
    c_sim = ngspice_c_f(cell, tmp_path)
    assert c_sim == pytest.approx(c_kit, rel=0.02), (c_sim, c_kit)


def test_capacitance_area_and_perimeter_against_ngspice(tmp_path):
    """The test cell, 20 x 20 um: camimc and cpmimc of the kit's linear
    parameters within 2% of the continuous model that ngspice runs."""
    c_lin = lin_mim_c_f(CELL.w_um, CELL.l_um)
    c_sim = ngspice_c_f(CELL, tmp_path)
    assert c_sim == pytest.approx(c_lin, rel=0.02), (c_sim, c_lin)


def test_contact_narrower_than_its_rule_refused(monkeypatch):
    """With a contact rule wider than the mimcap minus its enclosures, the cap
    is refused with the contact's rule (the kit's own values never reach it)."""
    r = dict(mimrules.rules())
    wmin = r["mim_width_um"]
    r["mimcc_width_um"] = round(wmin - 2 * r["mim_mimcc_enclosure_um"] + grid_um(), 6)
    monkeypatch.setattr(mimrules, "rules", lambda: r)
    with pytest.raises(ParameterError, match=r"via3\.1 \+ 2 \* via3\.4"):
        MimCap(wmin, 20)
    MimCap(round(wmin + grid_um(), 6), 20)
