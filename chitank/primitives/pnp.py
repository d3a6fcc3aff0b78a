"""The kit's vertical pnp, sky130_fd_pr__pnp_05v5, drawn from Magic layer
types: one device or a row of them (Pnp), and a 1:n group in common centroid
(PnpGroup, primitive "pnp"), the dVBE pair of the bias (plan, section 2:
VBE/R plus dVBE/R from pnp_05v5 of areas 1:8).

The device: a p+ emitter (pdiff) in an n-well of Magic's type pnp (the kit's
nbase: the NWELL under the PNPID marker, which the gdsii output style draws
round it), the base; the p substrate under the well is the collector. The
kit's Magic technology file (section extract, style ngspice, default variant;
read by command by extraction_lines()) extracts it as

    device msubcircuit <model> pnp *pdiff pwell,space/w <area window>

one instance per well: collector (the substrate), base (the well's net),
emitter (the pdiff in the well), in the model's terminal order c b e; the
model is the one whose window a1>LO a1<HI holds the emitter's area in um2.
The kit models the device at a few emitter sizes only: the subcircuits
<base model>_W<w>L<l> of the model files that the kit's ngspice library
(libs.tech/ngspice/all.spice) includes, read by command by model_sizes_um()
(on this kit W0p68L0p68 and W3p40L3p40). An emitter is drawn at one of those
sizes exactly, w along x, l along y; any other size is refused, since Magic
would extract it as the base model, which has no model card.

Layout of one device (nm on the 5 nm grid, from its emitter's lower left
corner):

- the emitter, pdiff, w by l, with a contact area (pdiffc) licon.5c inside
  it all round, li over that (li.5 past it), an mcon area over the contacts,
  metal1 over the emitter (met1.5 past the mcon), a via1 area via.5a - via.4a
  inside that and a metal2 pad over the emitter (met2.5 - met2.4 past the
  via1): the emitter reaches metal2;
- the base: an n+ tap ring (chitank.primitives.guard_ring, kind n, port B)
  round the emitter, s_eb from it: the diffusion spacing diff/tap.3, and the
  li and metal1 spacings (li.3 past the emitter's li; met1.3b when the
  emitter's metal1 is wider than that rule's width); its well is painted as
  pnp, diff/tap.10 round the ring;
- the collector: p+ tap (psubdiff) round every well, diff/tap.11 from it at
  least, and far enough that two wells are nwell.2a apart: a p+ ring
  (chitank.primitives.guard_ring, kind p, port C) round the array, and p+
  strips of the ring's width between the rows and columns, with tap
  contacts and li (no metal1: the base's bridges cross them), joined to the
  ring's diffusion and li;
- the bases of neighbouring devices are bridged in metal1 across the
  strips, centred on the emitters;
- metal2 joins the emitters of a net, and runs each port out past the ring:
  the emitters' port(s) and the base's (a via1 on a base ring's bottom side,
  and a metal2 line down).

PnpGroup: count + 1 devices in a square of k by k, k odd, count = k^2 - 1
(8: 3 by 3): the single device (port E1) in the centre, the count others
(port E8 for count 8; E<count> in general) round it, whose centroid is the
centre's by symmetry. Metal2: a line through the emitters of every row but
the centre's, the centre row's left and right parts, a column line through
the left column (all rows) and through the right column from the centre row
up; E1 runs down from the centre to the channel between the centre row and
the one below, and right out of the array, past the right column between the
two rows where that column has no line. Ports E1 (right), E<count> (left,
from the centre row), B (bottom, from the bottom row's middle device) on
metal2, C the p+ ring's metal1.

Pnp: count devices in one row, all on E (a line through their emitters,
out to the right), B from the first device, C the ring.

Schematic: the model's instances with m, collector, base, emitter, as the
kit's model orders them and Magic extracts them.
"""
import math
import re
from functools import lru_cache
from pathlib import Path

from chitank import tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, name_part, number
from chitank.primitives.guard_ring import (LOCALI, METAL1, NSUBDIFF, NWELL, PSUBDIFF, PSUBDIFFCONT, VIALI,
                                           GuardRing, ring_rules)

PNP = "pnp"                 # Magic's well type of the base (nbase): extracts as the kit's pnp_05v5
EMITTER = "pdiff"
EMITTER_CONTACT = "pdiffc"
VIA1 = "via1"
METAL2 = "metal2"

# (key, drc keyword, rule name, type in the first list, type in the second list)
PNP_RULES = (
    ("pdiff_licon_enc_um", "surround", "licon.5a", "pdc/a", None),
    ("pdiff_licon_enc_dir_um", "surround", "licon.5c", "pdc/a", None),
    ("li_licon_enc_dir_um", "surround", "li.5", "pdc/li", None),
    ("nwell_pdiff_enc_um", "surround", "diff/tap.8", "*pdiff", None),
    ("psd_nwell_space_um", "spacing", "diff/tap.11", "*psd", "allnwell"),
    ("nwell_width_um", "width", "nwell.1", "allnwell", None),
    ("nwell_space_um", "spacing", "nwell.2a", "allnwell", "allnwell"),
    ("via1_um", "width", "via.1a + 2 * via.4a", "v1/m1", None),
    ("via1_space_um", "spacing", "via.2 - 2 * via.4a", "v1", "v1"),
    ("met1_via1_enc_dir_um", "surround", "via.5a - via.4a", "v1/m1", None),
    ("met2_via1_enc_dir_um", "surround", "met2.5 - met2.4", "v1/m2", None),
    ("met2_width_um", "width", "met2.1", "allm2", None),
    ("met2_space_um", "spacing", "met2.2", "allm2", None),
    ("met2_area_um2", "area", "met2.6", "allm2", None),
)
# (key prefix, rule, type in the first list): "widespacing TYPES WIDTH TYPES SPACE"
WIDE_RULES = (("met1_wide", "met1.3b", "allm1"), ("met2_wide", "met2.3b", "allm2"))


def _nm(x_um):
    return round(x_um * 1000)


@lru_cache(maxsize=None)
def pnp_rules(tech_path=None):
    """The device's rule values in um (and the rings'), from the kit's Magic
    technology file; met1.3b and met2.3b as <key>_width_um (the width above
    which the rule holds) and <key>_space_um."""
    out = dict(ring_rules(tech_path))
    out.update(tech.drc_rules(PNP_RULES, tech_path))
    lines, um_per_unit = tech._drc_lines(tech_path)
    for key, rule, first in WIDE_RULES:
        found = {(int(t[1]), int(t[3])) for kw, t, msg in lines
                 if kw == "widespacing" and msg.endswith(f"({rule})") and first in t[0].split(",")
                 and len(t) >= 4 and t[1].isdigit() and t[3].isdigit()}
        if len(found) != 1:
            raise tech.KitError(f"rule {rule} (widespacing {first}) found {len(found)} times with "
                                "different values or not at all in the Magic technology file")
        width, space = found.pop()
        out[f"{key}_width_um"] = round(width * um_per_unit, 9)
        out[f"{key}_space_um"] = round(space * um_per_unit, 9)
    return out


# ------------------------------------------------------------------ the kit's device

@lru_cache(maxsize=None)
def extraction_lines(tech_path=None):
    """[(device class, model, terminal types, substrate types, conditions)]
    of every device line of the extract section, style ngspice, default
    variant, whose device types name pnp (continuation lines joined)."""
    path = Path(tech_path) if tech_path else tech.magic_tech_path()
    sec = tech._section(path.read_text(errors="replace"), r"^extract\s*$").replace("\\\n", " ")
    out, variants = [], "*"
    for line in sec.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "style":
            variants = "*"
        elif t[0] == "variants":
            variants = "".join(t[1:])
        elif t[0] == "device" and len(t) >= 6 and PNP in t[3].split(","):
            if variants == "*" or "()" in variants.split(","):
                out.append((t[1], t[2], t[4], t[5], tuple(t[6:])))
    if not out:
        raise tech.KitError(f"no device line for {PNP!r} in the extract section (default variant) of {path}")
    return tuple(out)


def base_model(tech_path=None):
    """The model of the extract line for pnp without an area window (a1=area):
    the name that the sized models extend."""
    names = [name for _c, name, _t, _s, cond in extraction_lines(tech_path) if "a1=area" in cond]
    if len(names) != 1:
        raise tech.KitError(f"{len(names)} extract lines for {PNP!r} with a1=area, not one")
    return names[0]


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@lru_cache(maxsize=None)
def area_windows_um2(tech_path=None):
    """{model: (lo, hi)} of the extract lines for pnp with an area window
    a1>LO a1<HI (um2): the emitter areas that Magic extracts to each model."""
    out = {}
    for cls, name, terms, sub, cond in extraction_lines(tech_path):
        lo = [float(m.group(1)) for c in cond for m in [re.fullmatch(r"a1>(" + _NUM + ")", c)] if m]
        hi = [float(m.group(1)) for c in cond for m in [re.fullmatch(r"a1<(" + _NUM + ")", c)] if m]
        if lo or hi:
            if len(lo) != 1 or len(hi) != 1:
                raise tech.KitError(f"the extract line of {name} has no single a1>LO a1<HI window")
            if name in out:
                raise tech.KitError(f"two extract lines for {name} in the default variant")
            out[name] = (lo[0], hi[0])
    return out


def terminals(tech_path=None):
    """(terminal types, substrate types) of the extract lines for pnp: the
    emitter's types (*pdiff) and the collector's (the substrate); the same
    on every line, or a KitError."""
    found = {(terms, sub) for _c, _n, terms, sub, _cond in extraction_lines(tech_path)}
    if len(found) != 1:
        raise tech.KitError(f"the extract lines for {PNP!r} differ in their terminals: {sorted(found)}")
    return found.pop()


def ngspice_library_path():
    path = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "ngspice" / "all.spice"
    if not path.is_file():
        raise tech.KitError(f"the kit's ngspice library is missing: {path}")
    return path


def _size_um(token):
    """A size token of a model name (0p68, 3p40) in um."""
    if not re.fullmatch(r"\d+p\d+", token):
        raise tech.KitError(f"unreadable size {token!r} in a model name")
    return float(token.replace("p", "."))


@lru_cache(maxsize=None)
def model_sizes_um(lib_path=None, tech_path=None):
    """{(w_um, l_um): model} of every subcircuit <base model>_W<w>L<l> in the
    model files that the kit's ngspice library includes (by file name
    <base model>_*.model.spice): the emitter sizes that the kit models."""
    lib = Path(lib_path) if lib_path else ngspice_library_path()
    base = base_model(tech_path)
    out = {}
    for m in re.finditer(r'^\.include\s+"?([^"\s]+)"?', lib.read_text(errors="replace"), re.M):
        if not Path(m.group(1)).name.startswith(base + "_"):
            continue
        p = (lib.parent / m.group(1)).resolve()
        if not p.is_file():
            raise tech.KitError(f"the kit's model file {p} (included by {lib}) is missing")
        for s in re.finditer(r"^\.subckt\s+(" + re.escape(base) + r"_W(\w+?)L(\w+?))\s", p.read_text(errors="replace"),
                             re.M | re.I):
            out[(_size_um(s.group(2)), _size_um(s.group(3)))] = s.group(1)
    if not out:
        raise tech.KitError(f"no subcircuit {base}_W<w>L<l> in the model files that {lib} includes")
    return dict(sorted(out.items()))


def model_for(w_um, l_um):
    """The kit's model of an emitter w_um by l_um: its subcircuit, which
    Magic's extract window must hold at the emitter's area (else KitError);
    a size that the kit does not model is a ParameterError."""
    sizes = model_sizes_um()
    key = next((k for k in sizes if _nm(k[0]) == _nm(w_um) and _nm(k[1]) == _nm(l_um)), None)
    if key is None:
        listed = ", ".join(f"{w:g} x {l:g} um" for w, l in sizes)
        raise ParameterError(f"emitter w = {w_um:g} um, l = {l_um:g} um is not a size that the kit models "
                             f"({listed}: the {base_model()}_W<w>L<l> subcircuits of its model files); "
                             "Magic would extract it as a device with no model")
    name = sizes[key]
    windows = area_windows_um2()
    area = _nm(w_um) * _nm(l_um) / 1e6
    if name not in windows:
        raise tech.KitError(f"the kit's Magic technology file has no extract line for {name}")
    lo, hi = windows[name]
    if not lo < area < hi:
        raise tech.KitError(f"the emitter's area {area:g} um2 is outside the extract window "
                            f"{lo:g} to {hi:g} um2 of {name}")
    return name


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if value < least:
        raise ParameterError(f"{name} = {value} is below {least}")
    return value


def _emitter_size(w, l):
    """(w_um, l_um) checked: numbers, on the grid, a modelled size, and
    the model's name."""
    w_um, l_um = number("w", w), number("l", l)
    g = _nm(pnp_rules()["grid_um"])
    for key, v in (("w", w_um), ("l", l_um)):
        if abs(v * 1000 - round(v * 1000)) > 1e-6 or _nm(v) % g:
            raise ParameterError(f"{key} = {v:g} um is off the {g} nm grid")
        if v <= 0:
            raise ParameterError(f"{key} = {v:g} um: an emitter is not empty")
    return w_um, l_um, model_for(w_um, l_um)


# ------------------------------------------------------------------ the array

def _grow(b, d):
    return (b[0] - d, b[1] - d, b[2] + d, b[3] + d)


class _Array:
    """nx by ny devices of one emitter size: their shapes, wells, rings, the
    collector's strips and ring, the bases' bridges (nm). Device (i, j) has
    its emitter's lower left corner at (i pitch_x, j pitch_y)."""

    def __init__(self, w_um, l_um, nx, ny):
        r = pnp_rules()
        self.r = r
        self.g = _nm(r["grid_um"])
        self.w, self.l_ = _nm(w_um), _nm(l_um)
        self.nx, self.ny = nx, ny
        c, e7 = _nm(r["licon_um"]), _nm(r["tap_licon_enc_um"])
        self.wb = c + 2 * e7                     # base and collector tap width (guard_ring's default)
        self.li_ext = max(0, _nm(r["li_licon_enc_dir_um"]) - _nm(r["pdiff_licon_enc_dir_um"]))
        wide = max(self.w, self.l_) > _nm(r["met1_wide_width_um"])
        self.s_eb = max(_nm(r["diff_space_um"]), _nm(r["li_space_um"]) + self.li_ext, _nm(r["met1_space_um"]),
                        _nm(r["met1_wide_space_um"]) if wide else 0)
        self.enc10 = _nm(r["nwell_tap_enc_um"])
        half = -(-(_nm(r["nwell_space_um"]) - self.wb) // 2)
        self.s_wc = max(_nm(r["psd_nwell_space_um"]), -(-half // self.g) * self.g)
        self.px = self.w + 2 * (self.s_eb + self.wb + self.enc10 + self.s_wc) + self.wb
        self.py = self.l_ + 2 * (self.s_eb + self.wb + self.enc10 + self.s_wc) + self.wb
        v, e2 = _nm(r["via1_um"]), _nm(r["met2_via1_enc_dir_um"])
        self.v, self.e2 = v, e2
        self.wl = max(_nm(r["met2_width_um"]), v + 2 * e2)   # metal2 line width
        self.wl += self.wl % (2 * self.g)                    # even count of grid steps: centred on a grid line
        self.ext = self.wl                                   # the ports' metal2 past the ring

    # ---------------------------------------------------------- one device

    def emitter(self, i, j):
        x, y = i * self.px, j * self.py
        return (x, y, x + self.w, y + self.l_)

    def centre(self, i, j):
        """The emitter's centre, rounded down to the grid."""
        e = self.emitter(i, j)
        return ((e[0] + e[2]) // 2 // self.g * self.g, (e[1] + e[3]) // 2 // self.g * self.g)

    def centre_exact_nm(self, i, j):
        e = self.emitter(i, j)
        return ((e[0] + e[2]) / 2, (e[1] + e[3]) / 2)

    def base_ring(self, i, j):
        e = _grow(self.emitter(i, j), self.s_eb)
        return GuardRing("n", (e[2] - e[0]) / 1000, (e[3] - e[1]) / 1000, w=self.wb / 1000, port="B",
                         x0=e[0] / 1000, y0=e[1] / 1000)

    def base_outer(self, i, j):
        return _grow(self.emitter(i, j), self.s_eb + self.wb)

    def well(self, i, j):
        return _grow(self.base_outer(i, j), self.enc10)

    def device_shapes(self, i, j):
        """(layer, box, role) of device (i, j): its well (pnp), base ring,
        emitter with its contacts up to the metal2 pad."""
        r = self.r
        e = self.emitter(i, j)
        pdc = _grow(e, -_nm(r["pdiff_licon_enc_dir_um"]))
        out = []
        for layer, *b in self.base_ring(i, j).boxes():
            box = tuple(_nm(x) for x in b)
            out.append((PNP if layer == NWELL else layer, box, "well" if layer == NWELL else "base"))
        out += [(EMITTER, e, "emitter"),
                (LOCALI, _grow(pdc, _nm(r["li_licon_enc_dir_um"])), "emitter li"),
                (METAL1, e, "emitter metal1"),
                (METAL2, e, "emitter metal2"),
                (EMITTER_CONTACT, pdc, "emitter contact"),
                (VIALI, pdc, "emitter mcon"),
                (VIA1, _grow(e, -_nm(r["met1_via1_enc_dir_um"])), "emitter via1")]
        return out

    # ---------------------------------------------------------- collector and bridges

    def collector_inner(self):
        """The inner box of the p+ ring round the array."""
        w0, wl = self.well(0, 0), self.well(self.nx - 1, self.ny - 1)
        return (w0[0] - self.s_wc, w0[1] - self.s_wc, wl[2] + self.s_wc, wl[3] + self.s_wc)

    def collector_ring(self):
        x0, y0, x1, y1 = self.collector_inner()
        return GuardRing("p", (x1 - x0) / 1000, (y1 - y0) / 1000, w=self.wb / 1000, port="C",
                         x0=x0 / 1000, y0=y0 / 1000)

    def collector_outer(self):
        return _grow(self.collector_inner(), self.wb)

    def strips(self):
        """(vertical, horizontal) p+ strips between the columns and the rows,
        each across the ring's whole inner box."""
        ix0, iy0, ix1, iy1 = self.collector_inner()
        vert = [(self.well(i, 0)[2] + self.s_wc, iy0, self.well(i + 1, 0)[0] - self.s_wc, iy1)
                for i in range(self.nx - 1)]
        hor = [(ix0, self.well(0, j)[3] + self.s_wc, ix1, self.well(0, j + 1)[1] - self.s_wc)
               for j in range(self.ny - 1)]
        return vert, hor

    def collector_shapes(self):
        """(layer, box, role) of the strips: p+ tap, li, contact rows (the
        horizontal strips' rows across the whole inner box, the vertical ones'
        in each band between them, licon.2 clear of every other row)."""
        r = self.r
        c, sp = _nm(r["licon_um"]), _nm(r["licon_space_um"])
        e = (self.wb - c) // 2 // self.g * self.g
        ix0, iy0, ix1, iy1 = self.collector_inner()
        vert, hor = self.strips()
        out = [(PSUBDIFF, b, "collector strip") for b in vert + hor]
        out += [(LOCALI, b, "collector strip li") for b in vert + hor]
        out += [(PSUBDIFFCONT, (ix0 + sp, b[1] + e, ix1 - sp, b[1] + e + c), "collector contacts") for b in hor]
        edges = [iy0] + [y for b in hor for y in (b[1], b[3])] + [iy1]
        for b in vert:
            for y0, y1 in zip(edges[0::2], edges[1::2]):
                out.append((PSUBDIFFCONT, (b[0] + e, y0 + sp, b[0] + e + c, y1 - sp), "collector contacts"))
        return out

    def bridges(self):
        """Metal1 bridges between the base rings of neighbouring devices,
        the tap width wide, centred on the emitters."""
        out, h = [], self.wb // 2 // self.g * self.g
        for j in range(self.ny):
            for i in range(self.nx - 1):
                a, b = self.base_outer(i, j), self.base_outer(i + 1, j)
                _x, cy = self.centre(i, j)
                out.append((METAL1, (a[2], cy - h, b[0], cy - h + self.wb), "base bridge"))
        for i in range(self.nx):
            for j in range(self.ny - 1):
                a, b = self.base_outer(i, j), self.base_outer(i, j + 1)
                cx, _y = self.centre(i, j)
                out.append((METAL1, (cx - h, a[3], cx - h + self.wb, b[1]), "base bridge"))
        return out

    # ---------------------------------------------------------- metal2

    def hline(self, x0, x1, y):
        h = self.wl // 2
        return (min(x0, x1) - h, y - h, max(x0, x1) + h, y + h)

    def vline(self, x, y0, y1):
        h = self.wl // 2
        return (x - h, min(y0, y1) - h, x + h, max(y0, y1) + h)

    def base_port(self, i):
        """The base's way out: a via1 on the bottom side of device (i, 0)'s
        ring, and a metal2 line down past the collector ring; (shapes, the
        port's box)."""
        cx, _cy = self.centre(i, 0)
        ob = self.base_outer(i, 0)
        h = self.wl // 2
        vy0 = ob[1] + (self.wb - self.v) // 2 // self.g * self.g
        via = (cx - self.v // 2, vy0, cx - self.v // 2 + self.v, vy0 + self.v)
        bottom = self.collector_outer()[1] - self.ext
        line = (cx - h, bottom, cx + h, via[3] + self.e2)
        port = (cx - h, bottom, cx + h, self.collector_outer()[1])
        return [(VIA1, via, "base via1"), (METAL2, line, "B line")], port

    def layout(self, nets, lines, ports):
        """Every shape (layer, box, role), and {port: (layer, box)}, with the
        emitters' metal2 lines and ports given."""
        shapes = []
        for i in range(self.nx):
            for j in range(self.ny):
                shapes += [(lay, b, f"{nets[(i, j)]} {role}") for lay, b, role in self.device_shapes(i, j)]
        shapes += self.collector_shapes() + self.bridges()
        shapes += [(METAL2, b, role) for b, role in lines]
        return shapes, ports


# ------------------------------------------------------------------ Pnp and PnpGroup

class _Drawn:
    """What Pnp and PnpGroup share: the model, the rings, the Tcl."""

    def tcl(self):
        shapes, ports = self.layout_nm()
        um = lambda b: tuple(v / 1000.0 for v in b)  # noqa: E731
        t = Tcl(self.name)
        # wells, diffusions, li, metal1, metal2, then the contacts and vias over them
        order = {PNP: 0, EMITTER: 1, PSUBDIFF: 1, NSUBDIFF: 1, LOCALI: 2, METAL1: 3, METAL2: 4}
        for layer, b, _role in sorted(shapes, key=lambda s: order.get(s[0], 5)):
            t.box(layer, *um(b))
        ring = self.array.collector_ring()
        ring.paint(t, len(self.ports))
        for k, port in enumerate(self.ports[:-1], 1):
            layer, b = ports[port]
            t.port(port, layer, *um(b), k)
        return t

    def draw(self):
        """Magic Tcl for the cell, its ports in the order of ports."""
        return self.tcl()

    def shapes_nm(self, layer=None, role=None):
        shapes, _ports = self.layout_nm()
        return [b for lay, b, rl in shapes if (layer is None or lay == layer) and (role is None or role in rl)]

    def bbox_nm(self):
        return self.array.collector_outer()


class Pnp(_Drawn):
    """count pnp_05v5 of emitter w_um by l_um in one row, emitters on E, bases
    on B, in a p+ ring C (the collector)."""

    primitive = "pnp_one"
    keys = ("w", "l", "count")
    defaults = {"count": 1}
    ports = ["E", "B", "C"]

    def __init__(self, w, l, count=1):
        self.w_um, self.l_um, self.model = _emitter_size(w, l)
        self.count = _count("count", count, 1)
        self.array = _Array(self.w_um, self.l_um, self.count, 1)

    @property
    def name(self):
        return f"{self.primitive}_w{name_part(self.w_um)}_l{name_part(self.l_um)}_m{self.count}"

    def layout_nm(self):
        a = self.array
        _x0, cy = a.centre(0, 0)
        right = a.collector_outer()[2] + a.ext
        e_line = a.hline(a.centre(0, 0)[0], right, cy)
        b_shapes, b_port = a.base_port(0)
        ports = {"E": (METAL2, (a.collector_outer()[2], e_line[1], right, e_line[3])), "B": (METAL2, b_port)}
        shapes, ports = a.layout({(i, 0): "E" for i in range(self.count)}, [(e_line, "E line")], ports)
        return shapes + b_shapes, ports

    def schematic(self):
        m = f" m={self.count}" if self.count > 1 else ""
        return (f"* {self.name}: {self.count} x {self.model} (emitter {self.w_um:g} x {self.l_um:g} um) in one row, "
                "emitters on E, bases on B, collector C (the substrate and the p+ ring)\n"
                "* written by chitank.primitives.pnp from the cell's parameters; terminals collector, base, "
                "emitter, as the kit's model and Magic's extraction order them\n"
                f".subckt {self.name} E B C\n"
                f"XQ1 C B E {self.model}{m}\n"
                ".ends\n")


def group_side(count):
    """k of a common-centroid group of count + 1 devices, k by k with the
    single device in the centre; a count with count + 1 not an odd square of
    at least 9 is a ParameterError."""
    _count("count", count, 1)
    k = math.isqrt(count + 1)
    if k * k != count + 1 or k % 2 == 0 or k < 3:
        raise ParameterError(f"count = {count}: a common-centroid group with the single device in the centre "
                             "is k by k, k odd, so count + 1 must be an odd square (8, 24, 48, ...)")
    return k


class PnpGroup(_Drawn):
    """1 : count pnp_05v5 of emitter w_um by l_um in common centroid: the
    single device (E1) in the centre of a k by k square, the count others
    (E<count>) round it; common base B, collector C (the p+ ring)."""

    primitive = "pnp"
    keys = ("w", "l", "count")
    defaults = {"count": 8}

    def __init__(self, w, l, count=8):
        self.w_um, self.l_um, self.model = _emitter_size(w, l)
        self.count = _count("count", count, 1)
        self.k = group_side(self.count)
        self.array = _Array(self.w_um, self.l_um, self.k, self.k)

    @property
    def ports(self):
        return ["E1", f"E{self.count}", "B", "C"]

    @property
    def name(self):
        return f"{self.primitive}_w{name_part(self.w_um)}_l{name_part(self.l_um)}_1to{self.count}"

    def nets(self):
        c = self.k // 2
        en = f"E{self.count}"
        return {(i, j): ("E1" if (i, j) == (c, c) else en) for i in range(self.k) for j in range(self.k)}

    def centroids_nm(self):
        """{net: (x, y)} of the emitters' centres, averaged per net (nm)."""
        pts = {}
        for ij, net in self.nets().items():
            pts.setdefault(net, []).append(self.array.centre_exact_nm(*ij))
        return {net: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for net, v in pts.items()}

    def layout_nm(self):
        a, k = self.array, self.k
        c = k // 2
        en = f"E{self.count}"
        cx = [a.centre(i, 0)[0] for i in range(k)]
        cy = [a.centre(0, j)[1] for j in range(k)]
        lines = []
        for j in range(k):
            if j != c:
                lines.append((a.hline(cx[0], cx[-1], cy[j]), f"{en} row line"))
        for x0, x1 in ((cx[0], cx[c - 1]), (cx[c + 1], cx[-1])):
            if x0 != x1:
                lines.append((a.hline(x0, x1, cy[c]), f"{en} row line"))
        lines.append((a.vline(cx[0], cy[0], cy[-1]), f"{en} column line"))
        lines.append((a.vline(cx[-1], cy[c], cy[-1]), f"{en} column line"))
        out = a.collector_outer()
        left, right = out[0] - a.ext, out[2] + a.ext
        lines.append((a.hline(left, cx[0], cy[c]), f"{en} port line"))
        y_a = (cy[c - 1] + cy[c]) // 2 // a.g * a.g
        lines.append((a.vline(cx[c], y_a, cy[c]), "E1 line"))
        lines.append((a.hline(cx[c], right, y_a), "E1 line"))
        h = a.wl // 2
        b_shapes, b_port = a.base_port(c)
        ports = {"E1": (METAL2, (out[2], y_a - h, right, y_a + h)),
                 en: (METAL2, (left, cy[c] - h, out[0], cy[c] + h)),
                 "B": (METAL2, b_port)}
        shapes, ports = a.layout(self.nets(), lines, ports)
        return shapes + b_shapes, ports

    def schematic(self):
        en = f"E{self.count}"
        return (f"* {self.name}: {self.model} (emitter {self.w_um:g} x {self.l_um:g} um), 1 on E1 and {self.count} "
                f"on {en} in common centroid ({self.k} x {self.k}, the single device in the centre), common base B, "
                "collector C (the substrate and the p+ ring)\n"
                "* written by chitank.primitives.pnp from the cell's parameters; terminals collector, base, "
                "emitter, as the kit's model and Magic's extraction order them\n"
                f".subckt {self.name} E1 {en} B C\n"
                f"XQ1 C B E1 {self.model}\n"
                f"XQ{self.count} C B {en} {self.model} m={self.count}\n"
                ".ends\n")
