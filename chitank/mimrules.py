"""Rules of the two devices under the MIM bank: the MIM capacitor on metal3
(sky130_fd_pr__cap_mim_m3_1) and the 2 kohm/sq precision poly resistor
(sky130_fd_pr__res_xhigh_po), read by command from the kit's Magic technology
file.

Each drc rule is found by its keyword, its layer types and the rule name that
its message gives (SkyWater SKY130 PDK documentation, section "Periphery
Rules", tables capm, via3, met4, p+ poly and licon): capm.1, capm.2a, capm.3,
capm.4 - via3.4, capm.11, via3.1 + 2 * via3.4, met4.3 - via3.4, P+ poly.1a,
poly.2, licon.1b + 2 * li.5, licon.1c, licon.1c + li.5. The extract section
gives the devices that Magic extracts and the length it adds to a poly
resistor's body. Nothing here is retyped from a document.
"""
import re
from functools import lru_cache
from pathlib import Path

from chitank import tech

# Magic layer types (the kit's Magic technology file, section types)
MET3 = "metal3"
MET4 = "metal4"
MIMCAP = "mimcap"      # MIM dielectric and top plate over metal3 (GDS CAPM 89/44)
MIMCC = "mimcc"        # MIM contact: top plate up to metal4 (via3 cuts over CAPM)
UHRPOLY = "uhrpoly"    # 2 kohm/sq poly resistor body: extracts as sky130_fd_pr__res_xhigh_po*
XPC = "xpc"            # precision poly resistor contact, poly up to li
LI = "locali"

MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_PO_DEVICE = "sky130_fd_pr__res_xhigh_po"

# (key, drc keyword, rule name in the message, a type of the first list, a type
# of the second list): read by chitank.tech.drc_rules
_RULES = (
    ("mim_width_um", "width", "capm.1", "*mimcap", None),
    ("mim_space_um", "spacing", "capm.2a", "*mimcap", "*mimcap"),
    ("met3_mim_enclosure_um", "surround", "capm.3", "*mimcap", "*metal3/m3"),
    ("mim_mimcc_enclosure_um", "surround", "capm.4 - via3.4", "*mimcc", "*mimcap"),
    ("mim_unrelated_met3_space_um", "spacing", "capm.11", "*metal3", "*mimcap"),
    ("mimcc_width_um", "width", "via3.1 + 2 * via3.4", "mimcc/c1", None),
    ("met4_mimcc_enclosure_um", "surround", "met4.3 - via3.4", "mimcc/m4", "*m4"),
    ("uhrpoly_width_um", "width", "P+ poly.1a", "uhrpoly", None),
    ("precision_res_space_um", "spacing", "poly.2", "uhrpoly", "uhrpoly"),
    ("xpc_width_um", "width", "licon.1b + 2 * li.5", "xpc/li", None),
    ("xpc_extend_um", "extend", "licon.1c + li.5", "xpc/a", "uhrpoly"),
    ("xpc_area_um2", "area", "licon.1c", "xpc/li", None),
)


def _tech_text(tech_path=None):
    path = Path(tech_path) if tech_path else tech.magic_tech_path()
    return path.read_text(errors="replace")


@lru_cache(maxsize=None)
def rules(tech_path=None):
    """The rule values, keyed by name: distances in um, areas in um^2."""
    return tech.drc_rules(_RULES, tech_path)


def _extract_devices(text):
    """Each "device" line of the extract section's default variant (the
    ngspice style's "()"), continuation lines joined."""
    ext = tech._section(text, r"^extract\s*$")
    out, current = [], "*"
    for ln in ext.replace("\\\n", " ").splitlines():
        s = ln.strip()
        if s.startswith("variants "):
            current = s.split(None, 1)[1].replace(" ", "")
            continue
        if s.startswith("device ") and (current == "*" or "()" in current.split(",")):
            out.append(s)
    return out


@lru_cache(maxsize=None)
def extracted_devices(body_type, tech_path=None):
    """The devices that Magic extracts from a layer type, in the extract
    section's order: a list of (device name, class, the rest of its line)."""
    out = []
    for ln in _extract_devices(_tech_text(tech_path)):
        tokens = ln.split()
        if len(tokens) >= 4 and body_type in [t.lstrip("*") for t in tokens[3].split(",")]:
            out.append((tokens[2], tokens[1], " ".join(tokens[4:])))
    if not out:
        raise tech.KitError(f"the Magic technology file's extract section has no device on {body_type}")
    return out


def extracted_device(body_type, w_um, tech_path=None):
    """(name, rest of line) of the device that Magic extracts from a body of
    body_type and width w_um: the first whose "w>A w<B" holds, else the first
    with no width condition."""
    plain = None
    for name, _cls, rest in extracted_devices(body_type, tech_path):
        lo = re.search(r"\bw>([0-9.]+)", rest)
        hi = re.search(r"\bw<([0-9.]+)", rest)
        if lo and hi:
            if float(lo.group(1)) < w_um < float(hi.group(1)):
                return name, rest
        elif plain is None:
            plain = (name, rest)
    if plain is None:
        raise tech.KitError(f"Magic extracts no device from {body_type} {w_um:g} um wide")
    return plain


def extracted_length_offset_um(body_type, w_um, tech_path=None):
    """The length that Magic adds to a resistor body of body_type, w_um wide,
    when it extracts it: the "l=l+X" of the device's line (X in um)."""
    name, rest = extracted_device(body_type, w_um, tech_path)
    m = re.search(r"\bl=l\+([0-9.]+)(?:\s|$)", rest)
    if not m:
        raise tech.KitError(f"the extract line of {name} has no l=l+X")
    return float(m.group(1))
