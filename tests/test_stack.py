"""chitank.stack: each figure against a second reading of the kit's own lines
(a regex or a line scan written here), and a refusal of every garbled file."""
import os
import re
import shutil
from pathlib import Path

import pytest

from chitank import stack, tech

CASES = Path(__file__).resolve().parent / "cases"
NO_EXTRACT = CASES / "stack_no_extract.tech"
GARBLED = CASES / "stack_garbled_extract.tech"
TWO_BLOCKS = CASES / "stack_two_cap_blocks.tech"


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's files can't be read")
    d = Path(root) / "sky130A" / "libs.tech"
    if not d.is_dir():
        pytest.fail(f"the kit is missing: {d}")
    return d


def kit_text(*parts):
    path = kit_dir().joinpath(*parts)
    if not path.is_file():
        pytest.fail(f"the kit's file is missing: {path}")
    return path.read_text(errors="replace")


@pytest.fixture
def fresh_caches():
    """The stack's readers cache by argument; a test that points PDK_ROOT
    elsewhere clears them before and after."""
    def clear():
        for fn in (stack.heights_um, stack.caps, stack.sheet_ohm_sq, stack.temperature_coefficients):
            fn.cache_clear()
    clear()
    yield
    clear()


# heights

def test_met5_height_from_the_kit():
    h = stack.heights_um()
    assert h["met5"] == (5.3711, 1.26)
    text = kit_text("magic", "sky130A.tech")
    for layer, mtype in (("met4", "allm4"), ("via4", "v4"), ("met5", "allm5")):
        lines = re.findall(r"^\s*height\s+" + mtype + r"\s+(\S+)\s+(\S+)\s*$", text, re.M)
        assert len(lines) == 1, (mtype, lines)
        assert h[layer] == (float(lines[0][0]), float(lines[0][1]))
    # met4 below via4 below met5, touching
    assert h["met4"][0] + h["met4"][1] == pytest.approx(h["via4"][0], abs=1e-9)
    assert h["via4"][0] + h["via4"][1] == pytest.approx(h["met5"][0], abs=1e-9)


def test_heights_from_a_given_file():
    assert stack.heights_um(str(TWO_BLOCKS))["met5"] == (5.3711, 1.26)


@pytest.mark.parametrize("path", [NO_EXTRACT, GARBLED])
def test_heights_refuse_garbled_file(path):
    with pytest.raises(stack.StackError):
        stack.heights_um(str(path))


def test_heights_name_no_other_layer():
    # heights_um takes no layer; it gives the four layers that it reads and no other
    assert sorted(stack.heights_um()) == ["met1", "met4", "met5", "via4"]


# capacitance coefficients

def _kit_caps_by_scan():
    """{corner: {key: value}} by a line scan of the extract section: each value
    is filed under the last 'variants' line above it."""
    text = kit_text("magic", "sky130A.tech")
    sec = re.search(r"^extract\s*$(.*?)^end\b", text, re.M | re.S).group(1)
    labels = {"(),(orig),(si)": "nom", "(hrlc),(lrlc)": "low", "(hrhc),(lrhc)": "high"}
    out = {"nom": {}, "low": {}, "high": {}}
    corner = None
    for line in sec.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "variants":
            corner = labels.get(" ".join(words[1:]))
            continue
        if corner is None:
            continue
        key = {("defaultareacap", "allm5", "metal5"): "met5_area",
               ("defaultperimeter", "allm5", "metal5"): "met5_fringe",
               ("defaultareacap", "allm4", "metal4"): "met4_area",
               ("defaultperimeter", "allm4", "metal4"): "met4_fringe"}.get(tuple(words[:3]))
        key = {("defaultoverlap", "allm5", "metal5", "allm4", "metal4"): "met5_met4_overlap",
               ("defaultoverlap", "allm5", "metal5", "allm1", "metal1"): "met5_met1_overlap",
               ("defaultsideoverlap", "allm5", "metal5", "allm1", "metal1"): "met5_met1_fringe",
               ("defaultoverlap", "allm4", "metal4", "allm1", "metal1"): "met4_met1_overlap",
               ("defaultsideoverlap", "allm4", "metal4", "allm1", "metal1"): "met4_met1_fringe",
               }.get(tuple(words[:5]), key)
        if key:
            assert key not in out[corner], (corner, key)
            out[corner][key] = float(words[-1])
    return out


@pytest.mark.parametrize("corner", ["nom", "low", "high"])
def test_caps_against_kit_scan(corner):
    assert stack.caps(corner) == _kit_caps_by_scan()[corner]


def test_caps_corners_ordered():
    lo, nom, hi = (stack.caps(c) for c in ("low", "nom", "high"))
    for key in nom:
        assert lo[key] < nom[key] < hi[key], key


@pytest.mark.parametrize("path", [NO_EXTRACT, GARBLED, TWO_BLOCKS])
@pytest.mark.parametrize("corner", ["nom", "low", "high"])
def test_caps_refuse_garbled_file(path, corner):
    with pytest.raises(stack.StackError):
        stack.caps(corner, str(path))


def test_caps_refuse_unknown_corner():
    with pytest.raises(stack.StackError):
        stack.caps("typ")


# sheet resistance and temperature coefficients

def _kit_sheet(layer_kit_name, corner):
    lib = kit_text("combined", "sky130.lib.spice")
    factors = set(re.findall(r"^\.param\s+corner_factor\s*=\s*(\S+)\s*$", lib, re.M))
    assert factors == {"1"}, factors
    text = kit_text("combined", "continuous", f"parameters_res_{corner}.spice")
    m = re.findall(r"^\.param\s+sw_sky130_fd_pr__res_generic_" + layer_kit_name
                   + r"_rs\s*=\s*\{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}", text, re.M)
    assert len(m) == 1, m
    return float(m[0][0]) + 1 * float(m[0][1])


def test_met5_nominal_sheet_from_the_kit():
    assert stack.sheet_ohm_sq("met5", "nom") == _kit_sheet("m5", "nom")


@pytest.mark.parametrize("layer, kit_name", [("met1", "m1"), ("met2", "m2"), ("met4", "m4"), ("met5", "m5")])
@pytest.mark.parametrize("corner", ["nom", "low", "high"])
def test_sheet_against_kit(layer, kit_name, corner):
    assert stack.sheet_ohm_sq(layer, corner) == pytest.approx(_kit_sheet(kit_name, corner), rel=1e-12, abs=0)


@pytest.mark.parametrize("layer", ["met4", "met5"])
def test_sheet_corners_ordered(layer):
    assert stack.sheet_ohm_sq(layer, "low") < stack.sheet_ohm_sq(layer, "nom") < stack.sheet_ohm_sq(layer, "high")


@pytest.mark.parametrize("layer, kit_name", [("met1", "m1"), ("met2", "m2"), ("met4", "m4"), ("met5", "m5")])
def test_temperature_coefficients_against_kit(layer, kit_name):
    text = kit_text("combined", "continuous", "models_resistors.spice")
    dev = f"sky130_fd_pr__res_generic_{kit_name}"
    tc = [float(re.search(r"^\.param\s+" + k + dev + r"\s*=\s*(\S+)", text, re.M).group(1))
          for k in ("tc1", "tc2")]
    tref = float(re.search(r"^\.model\s+" + dev + r"\s.*\btref\s*=\s*(\S+)", text, re.M).group(1))
    assert stack.temperature_coefficients(layer) == (tc[0], tc[1], tref)


def test_sheet_at_temperature_by_hand():
    tc1, tc2, tref = stack.temperature_coefficients("met5")
    rsh = stack.sheet_ohm_sq("met5", "nom")
    assert stack.sheet_at_ohm_sq("met5", "nom", tref) == rsh
    dt = 100.0 - tref
    assert stack.sheet_at_ohm_sq("met5", "nom", 100.0) == pytest.approx(rsh * (1 + tc1 * dt + tc2 * dt * dt), rel=1e-12, abs=0)
    assert stack.sheet_at_ohm_sq("met5", "nom", 100.0) > rsh > stack.sheet_at_ohm_sq("met5", "nom", 0.0)


@pytest.mark.parametrize("layer", ["met3", "via4", "nolayer"])
def test_unknown_layer_refused(layer):
    with pytest.raises(stack.StackError):
        stack.sheet_ohm_sq(layer, "nom")
    with pytest.raises(stack.StackError):
        stack.temperature_coefficients(layer)
    with pytest.raises(stack.StackError):
        stack.sheet_at_ohm_sq(layer, "nom", 27.0)


def test_unknown_res_corner_refused():
    with pytest.raises(stack.StackError):
        stack.sheet_ohm_sq("met5", "typ")


def _garbled_kit(tmp_path, res_text, models_text):
    d = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    d.mkdir(parents=True)
    for corner in ("nom", "low", "high"):
        (d / f"parameters_res_{corner}.spice").write_text(res_text)
    (d / "models_resistors.spice").write_text(models_text)
    return tmp_path


GARBLED_RES = [
    # a number where the {A+corner_factor*B} form is expected
    ".param sw_sky130_fd_pr__res_generic_m4_rs = 0.046\n"
    ".param sw_sky130_fd_pr__res_generic_m5_rs = 0.0275\n",
    # words for numbers
    ".param sw_sky130_fd_pr__res_generic_m4_rs = {abc+corner_factor*def}\n"
    ".param sw_sky130_fd_pr__res_generic_m5_rs = {abc+corner_factor*def}\n",
    # nothing
    "* no parameters\n",
]

GARBLED_MODELS = [
    # no tref on the model line
    ".param tc1sky130_fd_pr__res_generic_m4= 3.424e-3\n.param tc2sky130_fd_pr__res_generic_m4= -7.739e-7\n"
    ".param tc1sky130_fd_pr__res_generic_m5= 3.500e-3\n.param tc2sky130_fd_pr__res_generic_m5= -7.500e-7\n"
    ".model sky130_fd_pr__res_generic_m4 r tc1 = 1\n.model sky130_fd_pr__res_generic_m5 r tc1 = 1\n",
    # no tc2
    ".param tc1sky130_fd_pr__res_generic_m4= 3.424e-3\n.param tc1sky130_fd_pr__res_generic_m5= 3.500e-3\n"
    ".model sky130_fd_pr__res_generic_m4 r tref = 30\n.model sky130_fd_pr__res_generic_m5 r tref = 30\n",
    "* no models\n",
]


@pytest.mark.parametrize("res_text", GARBLED_RES)
@pytest.mark.parametrize("layer", ["met4", "met5"])
def test_sheet_refuses_garbled_parameters(tmp_path, monkeypatch, fresh_caches, res_text, layer):
    monkeypatch.setenv("PDK_ROOT", str(_garbled_kit(tmp_path, res_text, GARBLED_MODELS[2])))
    for corner in ("nom", "low", "high"):
        with pytest.raises(stack.StackError):
            stack.sheet_ohm_sq(layer, corner)


@pytest.mark.parametrize("models_text", GARBLED_MODELS)
@pytest.mark.parametrize("layer", ["met4", "met5"])
def test_temperature_coefficients_refuse_garbled_models(tmp_path, monkeypatch, fresh_caches, models_text, layer):
    monkeypatch.setenv("PDK_ROOT", str(_garbled_kit(tmp_path, GARBLED_RES[2], models_text)))
    with pytest.raises(stack.StackError):
        stack.temperature_coefficients(layer)


def test_missing_kit_files_refused(tmp_path, monkeypatch, fresh_caches):
    (tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(stack.StackError):
        stack.sheet_ohm_sq("met5", "nom")
    with pytest.raises(stack.StackError):
        stack.temperature_coefficients("met5")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tech.KitError):
        stack.sheet_ohm_sq("met5", "nom")
    with pytest.raises(tech.KitError):
        stack.heights_um()
