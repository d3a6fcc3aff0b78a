"""The sky130 layer names and the layout rules that chitank's generators use.

The rule values are read, by command, out of the kit's Magic technology file
(its drc section and its gdsii output style), where each rule carries the name
that the kit's rule manual gives it: SkyWater SKY130 PDK documentation, section
"Periphery Rules", tables met1, met4, via4 and met5 (rules met1.1, met1.2,
met4.1, met4.2, met5.1, met5.2, met5.3, met5.4, via4.1, via4.2, via4.4), and the
manufacturing grid.
Nothing here is retyped from a document.
"""
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "sky130"
PDK_VARIANT = "sky130A"

# Magic layer types that the generators paint (the kit's Magic technology file, section types).
MET1 = "metal1"
MET4 = "metal4"
MET5 = "metal5"
VIA4 = "via4"
RM5 = "rm5"  # met5 resistor marker, GDS 72/13: extracts as sky130_fd_pr__res_generic_m5
M5_RESISTOR = "sky130_fd_pr__res_generic_m5"


class KitError(ValueError):
    """A kit that chitank does not describe, or a kit file that can't be read."""


def check_kit(kit):
    """Refuse any kit but the one this module describes."""
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not described by chitank.tech (only {KIT!r} is)")
    return kit


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit's files can't be found")
    return Path(root)


def magicrc_path():
    path = pdk_root() / PDK_VARIANT / "libs.tech" / "magic" / f"{PDK_VARIANT}.magicrc"
    if not path.is_file():
        raise KitError(f"the kit's magicrc is missing: {path}")
    return path


def magic_tech_path():
    path = pdk_root() / PDK_VARIANT / "libs.tech" / "magic" / f"{PDK_VARIANT}.tech"
    if not path.is_file():
        raise KitError(f"the kit's Magic technology file is missing: {path}")
    return path


def _section(text, start_re, end_re=r"^end\b"):
    m = re.search(start_re, text, re.M)
    if not m:
        raise KitError(f"no section matching {start_re!r} in the Magic technology file")
    rest = text[m.end():]
    e = re.search(end_re, rest, re.M)
    return rest[: e.start()] if e else rest


# (key, drc keyword, value position, rule name in the message)
_RULES = (
    ("met4_width_um", "width", "met4.1"),
    ("met4_space_um", "spacing", "met4.2"),
    ("met5_width_um", "width", "met5.1"),
    ("met5_space_um", "spacing", "met5.2"),
    ("via4_m4_size_um", "width", "via4.1 + 2 * via4.4"),
    ("via4_m4_space_um", "spacing", "via4.2 - 2 * via4.4"),
    ("met5_via4_enclosure_um", "surround", "met5.3 - via4.4"),
    ("met1_width_um", "width", "met1.1"),
    ("met1_space_um", "spacing", "met1.2"),
)


@lru_cache(maxsize=None)
def rules(tech_path=None):
    """Rule values in um, keyed by name, read from the kit's Magic technology file."""
    path = Path(tech_path) if tech_path else magic_tech_path()
    text = path.read_text(errors="replace")
    drc = _section(text, r"^drc\s*$")
    sf = re.search(r"^\s*scalefactor\s+(\d+)", drc, re.M)
    if not sf:
        raise KitError("the drc section has no scalefactor")
    # drc distances are in lambda / scalefactor; the gdsii style gives lambda in nm
    gds = _section(text, r"^style gdsii\s*$", r"^style\s")
    lam = re.search(r"^\s*scalefactor\s+(\d+)\s+nanometers", gds, re.M)
    grid = re.search(r"^\s*gridlimit\s+(\d+)", gds, re.M)
    if not lam or not grid:
        raise KitError("the gdsii output style has no scalefactor in nanometers or no gridlimit")
    um_per_unit = int(lam.group(1)) / int(sf.group(1)) / 1000.0
    out = {"grid_um": int(grid.group(1)) / 1000.0}
    lines = drc.replace("\\\n", " ").splitlines()
    for key, word, rule in _RULES:
        pat = re.compile(r"^\s*" + word + r"\s+(\S+)\s+(\S+)\s+(\d+)\b.*\(" + re.escape(rule) + r"\)")
        pat3 = re.compile(r"^\s*" + word + r"\s+(\S+)\s+(\d+)\b.*\(" + re.escape(rule) + r"\)")
        found = None
        for line in lines:
            m = pat.match(line) if word != "width" else pat3.match(line)
            if m:
                found = int(m.groups()[-1])
                break
        if found is None:
            raise KitError(f"rule {rule} ({word}) not found in the Magic technology file")
        out[key] = round(found * um_per_unit, 6)
    return out


def grid_um():
    return rules()["grid_um"]


# gds_layers() keys and the layer names of the gdsii output style
_GDS_NAMES = {"met1": "MET1", "met4": "MET4", "via4": "VIA4", "met5": "MET5", "met5_marker": "MET5RES"}
_GDS_KEYS = ("met4", "via4", "met5", "met5_marker")


def gds_layers(tech_path=None, keys=_GDS_KEYS):
    """GDS (layer, datatype) of met4, via4, met5 and the met5 resistor marker (or
    of the keys asked for, "met1" among them), read from the kit's Magic
    technology file, section cifoutput, style gdsii: each "layer NAME types"
    line, its operators, then its "calma LAYER DATATYPE" line."""
    path = Path(tech_path) if tech_path else magic_tech_path()
    text = path.read_text(errors="replace")
    gds = _section(_section(text, r"^cifoutput\s*$"), r"^style gdsii\s*$", r"^style\s")
    calma = {}
    name = None
    for line in gds.splitlines():
        m = re.match(r"^\s*(?:layer|templayer)\s+(\S+)", line)
        if m:
            name = m.group(1)
            continue
        m = re.match(r"^\s*calma\s+(\d+)\s+(\d+)\s*(?:#.*)?$", line)
        if m and name is not None and name not in calma:
            calma[name] = (int(m.group(1)), int(m.group(2)))
    out = {}
    for key in keys:
        if key not in _GDS_NAMES:
            raise KitError(f"no GDS layer {key!r} in chitank.tech (only {', '.join(_GDS_NAMES)})")
        layer = _GDS_NAMES[key]
        if layer not in calma:
            raise KitError(f"no layer {layer} with a calma line in the gdsii output style "
                           f"of the Magic technology file {path}")
        out[key] = calma[layer]
    return out


# ---------------------------------------------------------------- any drc rule by name

def _drc_lines(tech_path):
    """(keyword, tokens, message) of every rule line of the drc section, the
    continuation lines joined, and the drc unit in um."""
    path = Path(tech_path) if tech_path else magic_tech_path()
    text = path.read_text(errors="replace")
    drc = _section(text, r"^drc\s*$")
    sf = re.search(r"^\s*scalefactor\s+(\d+)", drc, re.M)
    gds = _section(text, r"^style gdsii\s*$", r"^style\s")
    lam = re.search(r"^\s*scalefactor\s+(\d+)\s+nanometers", gds, re.M)
    if not sf or not lam:
        raise KitError("the drc section or the gdsii output style has no scalefactor")
    um_per_unit = int(lam.group(1)) / int(sf.group(1)) / 1000.0
    out = []
    for line in drc.replace("\\\n", " ").splitlines():
        m = re.match(r'^\s*(\w+)\s+(.*?)\s*"(.*)"\s*$', line)
        if m:
            out.append((m.group(1), m.group(2).split(), m.group(3)))
    return out, um_per_unit


# value position after the keyword: width TYPES VALUE; area TYPES AREA WIDTH;
# spacing/surround/overhang/edge4way/extend TYPES TYPES VALUE ...
_VALUE_AT = {"width": 1, "area": 1, "spacing": 2, "surround": 2, "overhang": 2,
             "edge4way": 2, "extend": 2}


def drc_rules(table, tech_path=None):
    """{key: value in um (um2 for an area rule)} for each (key, keyword, rule,
    first, second) of table: the first drc line of that keyword whose message
    ends in "(rule)", whose first type list names the type first and second
    type list the type second (None: any). A rule that is not found, or found
    with two different values, is refused with KitError."""
    lines, um_per_unit = _drc_lines(tech_path)
    out = {}
    for key, word, rule, first, second in table:
        values = set()
        for kw, toks, msg in lines:
            if kw != word or not msg.endswith(f"({rule})"):
                continue
            if first is not None and first not in toks[0].split(","):
                continue
            if second is not None and (len(toks) < 2 or second not in toks[1].split(",")):
                continue
            try:
                values.add(int(toks[_VALUE_AT[word]]))
            except (IndexError, ValueError):
                raise KitError(f"rule {rule} ({word}): unreadable line {' '.join(toks)!r}") from None
        if not values:
            raise KitError(f"rule {rule} ({word} {first or '*'} {second or ''}) not found "
                                "in the Magic technology file")
        if len(values) > 1:
            raise KitError(f"rule {rule} ({word} {first or '*'}) has values {sorted(values)} "
                                "in the Magic technology file")
        v = values.pop()
        scale = um_per_unit ** 2 if word == "area" else um_per_unit
        out[key] = round(v * scale, 9)
    return out
