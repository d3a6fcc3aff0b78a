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

Segments (segments = 1 by default, the drawing above): segments bodies of
one w and one l in series, side by side, pitch w plus the precision
resistor spacing (poly.2), all contacts at the same two heights, joined in
li over the contacts, alternately at the top (segments 1 and 2, 3 and 4,
...) and at the bottom (2 and 3, ...): a serpentine. l is each segment's
length as Magic extracts it: Magic extracts one device per segment, each
w and l, so the resistance is segments times that of one. R1 is the first
segment's lower contact, R2 the last segment's far end (its upper contact
for an odd count, its lower one for an even count).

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
    defaults = {"segments": 1}
    keys = ("w", "l", "segments")

    def __init__(self, w, l, segments=1):
        self.w_um = number("w", w)
        self.l_um = number("l", l)
        if isinstance(segments, bool) or not isinstance(segments, int):
            raise ParameterError(f"segments = {segments!r} is not a whole number")
        if segments < 1:
            raise ParameterError(f"segments = {segments} is below 1")
        self.segments = segments
        self.check()

    @property
    def name(self):
        return (f"{self.primitive}_w{name_part(self.w_um)}_l{name_part(self.l_um)}"
                + (f"_s{self.segments}" if self.segments > 1 else ""))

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

    def pitch_um(self):
        """Distance between the left edges of neighbouring segments: w and the
        precision resistor spacing (poly.2)."""
        return round(self.w_um + mimrules.rules()["precision_res_space_um"], 6)

    def width_um(self):
        """The drawn width of all segments side by side."""
        return round(self.segments * self.w_um + (self.segments - 1) * mimrules.rules()["precision_res_space_um"], 6)

    def height_um(self):
        """The drawn height: the body and both contacts."""
        return round(self.body_length_um() + 2 * self.contact_length_um(), 6)

    def boxes(self, x_um=0.0, y_um=0.0):
        """(Magic layer, x1, y1, x2, y2) of the bodies and contacts, um, with
        the first body's lower left corner at (x_um, y_um): for each segment
        left to right its body, lower contact and upper contact (one segment:
        body, lower contact (R1), upper contact (R2))."""
        lb = self.body_length_um()
        lc = self.contact_length_um()
        out = []
        for i in range(self.segments):
            x1 = round(x_um + i * self.pitch_um(), 6)
            x2 = round(x1 + self.w_um, 6)
            out += [
                (mimrules.UHRPOLY, x1, y_um, x2, round(y_um + lb, 6)),
                (mimrules.XPC, x1, round(y_um - lc, 6), x2, y_um),
                (mimrules.XPC, x1, round(y_um + lb, 6), x2, round(y_um + lb + lc, 6)),
            ]
        return out

    def strap_boxes(self, x_um=0.0, y_um=0.0):
        """(li, x1, y1, x2, y2) of the straps that join the segments in
        series, each over the two contacts that it joins and the space
        between them: segments 1 and 2 at the top, 2 and 3 at the bottom, and
        so on. None for one segment."""
        b = self.boxes(x_um, y_um)
        out = []
        for i in range(self.segments - 1):
            k = 2 if i % 2 == 0 else 1          # upper contacts, then lower ones
            left, right = b[3 * i + k], b[3 * (i + 1) + k]
            out.append((mimrules.LI, left[1], left[2], right[3], right[4]))
        return out

    def end_boxes(self, x_um=0.0, y_um=0.0):
        """{"R1": the first segment's lower contact, "R2": the last segment's
        far end} as (x1, y1, x2, y2) in um."""
        b = self.boxes(x_um, y_um)
        last = b[-1] if self.segments % 2 else b[-2]
        return {"R1": tuple(b[1][1:]), "R2": tuple(last[1:])}

    def paint(self, tcl, x_um=0.0, y_um=0.0):
        """Paint the resistor into a chitank.magic.Tcl with the first body's
        lower left corner at (x_um, y_um); no labels. Returns the ends' boxes
        on li: {"R1": the first segment's lower contact, "R2": the last
        segment's far end}."""
        for layer, x1, y1, x2, y2 in self.boxes(x_um, y_um) + self.strap_boxes(x_um, y_um):
            tcl.box(layer, x1, y1, x2, y2)
        return self.end_boxes(x_um, y_um)

    def draw(self):
        """Magic Tcl for the resistor alone, ports R1 and R2 on li."""
        t = Tcl(self.name)
        ends = self.paint(t)
        t.port("R1", mimrules.LI, *ends["R1"], 1)
        t.port("R2", mimrules.LI, *ends["R2"], 2)
        return t

    def device_lines(self, ends=("R1", "R2"), sub="SUB", prefix="XR", joint="J"):
        """The instance lines of the segments, as Magic extracts them: one
        device per segment, in series from ends[0] to ends[1] through the
        joints <joint>1 .. <joint><segments - 1>, the third terminal sub;
        instances <prefix>1 .. <prefix><segments>."""
        nets = [ends[0]] + [f"{joint}{i}" for i in range(1, self.segments)] + [ends[1]]
        w = f" w={self.w_um:g}" if self.device == mimrules.XHIGH_PO_DEVICE else ""
        return [f"{prefix}{i + 1} {a} {b} {sub} {self.device} l={self.l_um:g}{w}"
                for i, (a, b) in enumerate(zip(nets, nets[1:]))]

    def schematic(self):
        """SPICE schematic of the cell, written from its parameters, apart from the layout."""
        segs = f", {self.segments} segments in series" if self.segments > 1 else ""
        return (f"* {self.name}: {mimrules.XHIGH_PO_DEVICE} w={self.w_um:g} l={self.l_um:g} um{segs}\n"
                "* written by chitank.primitives.res_xhigh_po from the cell's parameters; the\n"
                "* third terminal is the substrate under the body, tied by the level above\n"
                f".subckt {self.name} {' '.join(self.ports)}\n"
                + "".join(line + "\n" for line in self.device_lines())
                + ".ends\n")
