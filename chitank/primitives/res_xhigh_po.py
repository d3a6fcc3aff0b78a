"""The kit's 2 kohm/sq precision poly resistor, sky130_fd_pr__res_xhigh_po,
drawn from Magic layer types.

Magic's type for its body is uhrpoly (xhrpoly is the 300 ohm/sq
res_high_po), with the precision resistor contact xpc (poly up to li) at each
end. Magic extracts a uhrpoly body between two xpc ends as a three-terminal
subcircuit: the two ends, then the substrate under it (the kit's Magic
technology file, section extract: "device rsubcircuit ... uhrpoly xpc
nwell,pwell,space/w"), named for its width when the width is one of the kit's
(sky130_fd_pr__res_xhigh_po_0p35 and so on), with one parameter l: the body's
length plus the length X that the device line adds ("l=l+X"): the resistor
marker that the gdsii style draws (POLYRES) runs on into each contact up to
the contact cut.

The kit's models define the resistor for a few widths only: the subcircuits
sky130_fd_pr__res_xhigh_po_<w> of the kit's resistor model file, each an
instance of sky130_fd_pr__res_xhigh_po with its w. w must be one of them,
read by command.

Geometry (origin at the body's lower left corner; all on the 5 nm grid):

- body, uhrpoly: 0 .. w along x, 0 .. l - dl along y, dl the length that
  Magic adds (so that Magic extracts l);
- the body's length is at least the uhrpoly width rule (P+ poly.1a), which
  Magic checks in every direction: l is at least that rule plus the length
  that Magic adds;
- contacts, xpc: w wide, below and above the body, each the longer of what
  the contact's extension rule (licon.1c + li.5) and its area rule
  (licon.1c) ask, on the grid;
- ports: R1 on li over the lower contact, R2 over the upper one.

The substrate under the body is the device's third terminal; the cell has no
tap, so the substrate is not a port: the level above ties it.
"""
import math
import re
from functools import lru_cache
from pathlib import Path

from chitank import mimrules, tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, name_part, number

MODEL_FILE = ("combined", "rescap", "sky130_fd_pr__model__res.model.spice")


def _nm(x_um):
    return round(x_um * 1000)


def model_path():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / Path(*MODEL_FILE)
    if not path.is_file():
        raise tech.KitError(f"the kit's resistor model file is missing: {path}")
    return path


@lru_cache(maxsize=None)
def kit_widths_um(path=None):
    """{w in um: subcircuit name} of every sky130_fd_pr__res_xhigh_po_<w> in
    the kit's resistor model file: the widths that the kit models."""
    text = Path(path or model_path()).read_text(errors="replace")
    out = {}
    pat = re.compile(r"^\.subckt\s+(" + re.escape(mimrules.XHIGH_PO_DEVICE) + r"_\w+)\b.*?\n"
                     r"(.*?)^\.ends", re.M | re.S | re.I)
    for m in pat.finditer(text):
        body = m.group(2)
        w = re.search(r"\b" + re.escape(mimrules.XHIGH_PO_DEVICE) + r"\s+.*?\bw\s*=\s*([0-9.]+)",
                      body, re.I)
        if w:
            out[float(w.group(1))] = m.group(1)
    if not out:
        raise tech.KitError("no sky130_fd_pr__res_xhigh_po_<w> subcircuit with a w in the kit's "
                            "resistor model file")
    return dict(sorted(out.items()))


class ResXhighPo:
    """sky130_fd_pr__res_xhigh_po, w_um wide (one of the kit's widths), l_um
    long as the kit's model and Magic's extraction count it."""

    primitive = "res_xhigh_po"
    defaults = {}
    keys = ("w", "l")

    def __init__(self, w, l):
        self.w_um = number("w", w)
        self.l_um = number("l", l)
        self.check()

    @property
    def name(self):
        return f"{self.primitive}_w{name_part(self.w_um)}_l{name_part(self.l_um)}"

    @property
    def ports(self):
        return ["R1", "R2"]

    @property
    def device(self):
        """The subcircuit that Magic extracts for this width."""
        return mimrules.extracted_device(mimrules.UHRPOLY, self.w_um)[0]

    def dl_um(self):
        """The length that Magic adds to the drawn body when it extracts l."""
        return mimrules.extracted_length_offset_um(mimrules.UHRPOLY, self.w_um)

    def body_length_um(self):
        return round(self.l_um - self.dl_um(), 6)

    def contact_length_um(self):
        """Length of each xpc end: the extension rule (licon.1c + li.5), or
        more where the area rule (licon.1c) asks for it, rounded up to the grid."""
        r = mimrules.rules()
        g_nm = _nm(tech.grid_um())
        by_area_nm = math.ceil(r["xpc_area_um2"] / self.w_um * 1000 / g_nm - 1e-9) * g_nm
        return max(_nm(r["xpc_extend_um"]), by_area_nm) / 1000.0

    def check(self):
        r = mimrules.rules()
        g_nm = _nm(tech.grid_um())
        widths = kit_widths_um()
        if not any(abs(self.w_um - w) < 1e-9 for w in widths):
            raise ParameterError(
                f"w = {self.w_um:g} um is not one of the kit's widths of "
                f"{mimrules.XHIGH_PO_DEVICE} ({', '.join(f'{w:g}' for w in widths)} um, the "
                "kit's resistor models)")
        if self.w_um < r["uhrpoly_width_um"] - 1e-9:
            raise ParameterError(f"w = {self.w_um:g} um is below the uhrpoly width rule "
                                 f"{r['uhrpoly_width_um']:g} um (P+ poly.1a)")
        if self.w_um < r["xpc_width_um"] - 1e-9:
            raise ParameterError(f"w = {self.w_um:g} um is below the resistor contact's width rule "
                                 f"{r['xpc_width_um']:g} um (licon.1b + 2 * li.5)")
        if abs(self.l_um * 1000 - round(self.l_um * 1000)) > 1e-6 or _nm(self.l_um) % g_nm:
            raise ParameterError(f"l = {self.l_um:g} um is off the {g_nm} nm grid")
        # Magic's width rule holds along the body too: its length is a width of the uhrpoly
        body = self.body_length_um()
        if body < r["uhrpoly_width_um"] - 1e-9:
            raise ParameterError(
                f"l = {self.l_um:g} um draws a body {body:g} um long (Magic adds {self.dl_um():g} um "
                f"when it extracts l), below the uhrpoly width rule {r['uhrpoly_width_um']:g} um "
                f"(P+ poly.1a): l must be at least {r['uhrpoly_width_um'] + self.dl_um():g} um")

    # ------------------------------------------------------------ geometry (um)

    def boxes(self, x_um=0.0, y_um=0.0):
        """(Magic layer, x1, y1, x2, y2) of the body and the two contacts, um,
        with the body's lower left corner at (x_um, y_um): body, lower
        contact (R1), upper contact (R2)."""
        lb = self.body_length_um()
        lc = self.contact_length_um()
        x2 = x_um + self.w_um
        return [
            (mimrules.UHRPOLY, x_um, y_um, x2, y_um + lb),
            (mimrules.XPC, x_um, y_um - lc, x2, y_um),
            (mimrules.XPC, x_um, y_um + lb, x2, y_um + lb + lc),
        ]

    def paint(self, tcl, x_um=0.0, y_um=0.0):
        """Paint the resistor into a chitank.magic.Tcl with the body's lower
        left corner at (x_um, y_um); no labels. Returns the ends' boxes on li:
        {"R1": the lower contact, "R2": the upper one}."""
        out = {}
        for (layer, x1, y1, x2, y2), key in zip(self.boxes(x_um, y_um), (None, "R1", "R2")):
            tcl.box(layer, x1, y1, x2, y2)
            if key:
                out[key] = (x1, y1, x2, y2)
        return out

    def draw(self):
        """Magic Tcl for the resistor alone, ports R1 and R2 on li."""
        t = Tcl(self.name)
        ends = self.paint(t)
        t.port("R1", mimrules.LI, *ends["R1"], 1)
        t.port("R2", mimrules.LI, *ends["R2"], 2)
        return t

    def schematic(self):
        """SPICE schematic of the cell, written from its parameters, apart from the layout."""
        return (f"* {self.name}: {mimrules.XHIGH_PO_DEVICE} w={self.w_um:g} l={self.l_um:g} um\n"
                "* written by chitank.primitives.res_xhigh_po from the cell's parameters; the\n"
                "* third terminal is the substrate under the body, tied by the level above\n"
                f".subckt {self.name} {' '.join(self.ports)}\n"
                f"XR1 R1 R2 SUB {self.device} l={self.l_um:g}"
                + (f" w={self.w_um:g}" if self.device == mimrules.XHIGH_PO_DEVICE else "") + "\n"
                ".ends\n")
