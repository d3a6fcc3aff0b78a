"""Closed tap guard ring round an inner box, and the kit's rules for the
front-end layers that the ring and the transistors draw.

A p ring is psubdiff (p+ tap on the substrate), an n ring nsubdiff (n+ tap)
inside an nwell that covers the ring and everything inside it (the well is the
body of what the ring surrounds). Each side of the ring carries, centred on its
width: a row of tap contacts (psubdiffcont or nsubdiffcont), the locali ring,
a row of mcon (viali) and the metal1 ring. The li and metal1 rings are as wide
as the diffusion and closed all round; the port (VSS for a p ring, VDD for an
n ring, or the name given) is a metal1 label on the ring's bottom left corner.

Geometry (nm on the 5 nm grid; inner box x0..x0+inner_w, y0..y0+inner_h,
the ring w wide outside it):

- contact rows: the bottom and top rows run the full outer width less the
  across-width enclosure at each end, so they own the corner squares; the left
  and right rows stop the contact spacing (licon.2, or mcon.2 for mcon) short
  of them. Magic fills each row with cuts centred in it;
- width: at least one contact (licon.1) with the tap's enclosure (licon.7) on
  both sides, which is the default;
- gap (the tile's ring): the li and metal1 rings are opened by one gap in the
  middle of the top side, over the closed diffusion. The top contact and mcon
  rows stop GAP_SQUARES ring widths apart, so that the p+ (or n+) between the
  last contacts either side is at least GAP_SQUARES squares: with the kit's p+
  at 166 ohm/sq (res-low, the second review's case 1) 8 squares are 1.33 kOhm
  in the loop that the ring makes round a spiral, not a shorted turn. The li
  runs on past the last contact by li.5, the metal1 past the last mcon by
  met1.5, and stops there.

Rule values are read by command from the kit's Magic technology file, drc
section, each by the rule name that its message gives (the SkyWater SKY130 PDK
documentation, section "Periphery Rules", tables diff/tap, licon, li, mcon,
met1); tech.drc_rules() is the reader that chitank.primitives.mos uses too.
"""
import re
from functools import lru_cache

from chitank import tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, name_part, number

# Magic layer types (the kit's Magic technology file, section types)
PSUBDIFF = "psubdiff"        # p+ tap, GDS tap with psdm
NSUBDIFF = "nsubdiff"        # n+ tap, GDS tap with nsdm
PSUBDIFFCONT = "psubdiffcont"
NSUBDIFFCONT = "nsubdiffcont"
LOCALI = "locali"
VIALI = "viali"              # mcon
METAL1 = tech.MET1
NWELL = "nwell"

KINDS = {
    # kind: (tap diffusion, tap contact, default port)
    "p": (PSUBDIFF, PSUBDIFFCONT, "VSS"),
    "n": (NSUBDIFF, NSUBDIFFCONT, "VDD"),
}
GAP_SQUARES = 8  # second review, case 1: >= 1.33 kOhm of p+ at 166 ohm/sq


def _nm(x_um):
    return round(x_um * 1000)


# ------------------------------------------------------------------ kit rules

# (key, drc keyword, rule name, type in the first list, type in the second list)
RING_RULES = (
    ("tap_width_um", "width", "diff/tap.1", "*psd", None),
    ("diff_space_um", "spacing", "diff/tap.3", "alldifflv", None),
    ("licon_um", "width", "licon.1", "psc/li", None),
    ("licon_space_um", "spacing", "licon.2", "allpdiffcont", "allpdiffcont"),
    ("tap_licon_enc_um", "surround", "licon.7", "psc/a", None),
    ("li_width_um", "width", "li.1", "*li", None),
    ("li_space_um", "spacing", "li.3", "*locali", None),
    ("li_licon_enc_um", "surround", "li.5", "psc/li", None),
    ("mcon_um", "width", "mcon.1", "mcon/m1", None),
    ("mcon_space_um", "spacing", "mcon.2", "mcon/m1", None),
    ("met1_mcon_enc_um", "surround", "met1.4", "mcon/m1", None),
    ("met1_mcon_enc_dir_um", "surround", "met1.5", "mcon/m1", None),
    ("met1_width_um", "width", "met1.1", "*m1", None),
    ("met1_space_um", "spacing", "met1.2", "allm1", None),
    ("met1_area_um2", "area", "met1.6", "allm1", None),
    ("nwell_tap_enc_um", "surround", "diff/tap.10", "*nsd", "allnwell"),
)


@lru_cache(maxsize=None)
def ring_rules(tech_path=None):
    """The ring's rule values in um, from the kit's Magic technology file."""
    out = tech.drc_rules(RING_RULES, tech_path)
    out["grid_um"] = tech.rules(tech_path)["grid_um"]
    return out


def default_width_um():
    """The narrowest ring: one contact (licon.1) with the tap's enclosure
    (licon.7) on both sides."""
    r = ring_rules()
    return round(r["licon_um"] + 2 * r["tap_licon_enc_um"], 6)


# ------------------------------------------------------------------ the ring

def ring_round_nm(kind, bbox_nm, clear_nm, port="B"):
    """A GuardRing of kind ("p" or "n") whose hole clears the box bbox_nm
    (x0, y0, x1, y1, nm) by clear_nm on every side, its port named port: the
    ring that chitank.primitives.mos, pair and mirror draw round a device."""
    x0, y0, x1, y1 = bbox_nm
    return GuardRing(kind, (x1 - x0 + 2 * clear_nm) / 1000.0, (y1 - y0 + 2 * clear_nm) / 1000.0,
                     port=port, x0=(x0 - clear_nm) / 1000.0, y0=(y0 - clear_nm) / 1000.0)


def bbox_of_shapes_nm(shapes):
    """Bounding box (x0, y0, x1, y1, nm) of (layer, box, role) shapes."""
    boxes = [b for _l, b, _r in shapes]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


class GuardRing:
    """Tap ring of kind "p" or "n", w_um wide, round the inner box
    (x0, y0)..(x0 + inner_w, y0 + inner_h) in um.

    w: the ring's width (default: default_width_um()); gap: the tile's ring,
    li and metal1 open by one gap over the closed diffusion; port: the ring's
    net (default VSS for p, VDD for n).
    """

    primitive = "guard_ring"
    keys = ("kind", "inner_w", "inner_h", "w", "gap")
    defaults = {"w": None, "gap": False}

    def __init__(self, kind, inner_w, inner_h, w=None, gap=False, port=None, x0=0.0, y0=0.0):
        if not isinstance(kind, str) or kind not in KINDS:
            raise ParameterError(f"kind = {kind!r}: only 'p' (psubdiff ring) or 'n' "
                                 "(nsubdiff ring in an nwell)")
        self.kind = kind
        self.inner_w_um = number("inner_w", inner_w)
        self.inner_h_um = number("inner_h", inner_h)
        self.w_um = default_width_um() if w is None else number("w", w)
        if not isinstance(gap, bool):
            raise ParameterError(f"gap = {gap!r} is not true or false")
        self.gap = gap
        self.port_name = KINDS[kind][2] if port is None else port
        if not isinstance(self.port_name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", self.port_name):
            raise ParameterError(f"port = {port!r} is not a net name")
        self.x0_um = number("x0", x0)
        self.y0_um = number("y0", y0)
        self.check()

    @property
    def name(self):
        return (f"{self.primitive}_{self.kind}_iw{name_part(self.inner_w_um)}"
                f"_ih{name_part(self.inner_h_um)}_w{name_part(self.w_um)}"
                + ("_gap" if self.gap else ""))

    @property
    def ports(self):
        return [self.port_name]

    @property
    def diffusion(self):
        return KINDS[self.kind][0]

    @property
    def contact(self):
        return KINDS[self.kind][1]

    # ------------------------------------------------------------ rules

    def check(self):
        r = ring_rules()
        g = _nm(r["grid_um"])
        for key, v in (("inner_w", self.inner_w_um), ("inner_h", self.inner_h_um), ("w", self.w_um),
                       ("x0", self.x0_um), ("y0", self.y0_um)):
            if abs(v * 1000 - round(v * 1000)) > 1e-6 or _nm(v) % g:
                raise ParameterError(f"{key} = {v:g} um is off the {g} nm grid")
        w_min = default_width_um()
        if self.w_um < w_min - 1e-9:
            raise ParameterError(
                f"w = {self.w_um:g} um is below {w_min:g} um: one tap contact {r['licon_um']:g} um "
                f"(licon.1) with the tap's enclosure {r['tap_licon_enc_um']:g} um (licon.7) either side")
        m1_min = r["mcon_um"] + 2 * r["met1_mcon_enc_um"]
        if self.w_um < m1_min - 1e-9:
            raise ParameterError(f"w = {self.w_um:g} um leaves no room for an mcon with its "
                                 f"metal1 enclosure (mcon.1 + 2 met1.4 = {m1_min:g} um)")
        for key, v in (("inner_w", self.inner_w_um), ("inner_h", self.inner_h_um)):
            if v <= 0:
                raise ParameterError(f"{key} = {v:g} um: the inner box must not be empty")
        if self.gap:
            need = self._gap_free_nm() + 2 * (self._row_offset_nm(_nm(r["licon_um"])) + _nm(r["licon_um"]))
            if self._outer_nm()[2] - self._outer_nm()[0] < need:
                raise ParameterError(
                    f"inner_w = {self.inner_w_um:g} um is too narrow for the gap: the top side must hold "
                    f"{GAP_SQUARES} squares ({self._gap_free_nm() / 1000:g} um) of tap without "
                    "contacts and a contact either side")

    # ------------------------------------------------------------ geometry (nm)

    def _inner_nm(self):
        x0, y0 = _nm(self.x0_um), _nm(self.y0_um)
        return x0, y0, x0 + _nm(self.inner_w_um), y0 + _nm(self.inner_h_um)

    def _outer_nm(self):
        w = _nm(self.w_um)
        x0, y0, x1, y1 = self._inner_nm()
        return x0 - w, y0 - w, x1 + w, y1 + w

    def _sides_nm(self):
        """The ring as four boxes: bottom, top (full outer width), left, right."""
        ix0, iy0, ix1, iy1 = self._inner_nm()
        ox0, oy0, ox1, oy1 = self._outer_nm()
        return [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]

    def _row_offset_nm(self, cut_nm):
        """Distance from the ring's edge to a row of cuts cut_nm wide, the row
        centred on the width (rounded down to the grid)."""
        g = _nm(ring_rules()["grid_um"])
        return (_nm(self.w_um) - cut_nm) // 2 // g * g

    def _gap_free_nm(self):
        """Length of the top side with no contact: GAP_SQUARES ring widths."""
        return GAP_SQUARES * _nm(self.w_um)

    def _gap_centre_nm(self):
        g = _nm(ring_rules()["grid_um"])
        ix0, _iy0, ix1, _iy1 = self._inner_nm()
        return (ix0 + ix1) // 2 // g * g

    def _rows_nm(self, cut_nm, space_nm):
        """Boxes of a row of cuts along each side: bottom, top (split by the
        gap if any), left, right."""
        ox0, oy0, ox1, oy1 = self._outer_nm()
        e = self._row_offset_nm(cut_nm)
        bottom = (ox0 + e, oy0 + e, ox1 - e, oy0 + e + cut_nm)
        top_y = (oy1 - e - cut_nm, oy1 - e)
        if self.gap:
            xc, half = self._gap_centre_nm(), self._gap_free_nm() // 2
            top = [(ox0 + e, top_y[0], xc - half, top_y[1]),
                   (xc - half + self._gap_free_nm(), top_y[0], ox1 - e, top_y[1])]
        else:
            top = [(ox0 + e, top_y[0], ox1 - e, top_y[1])]
        vy0, vy1 = oy0 + e + cut_nm + space_nm, oy1 - e - cut_nm - space_nm
        left = (ox0 + e, vy0, ox0 + e + cut_nm, vy1)
        right = (ox1 - e - cut_nm, vy0, ox1 - e, vy1)
        rows = [bottom] + top
        if vy1 - vy0 >= cut_nm:
            rows += [left, right]
        return rows

    def _metal_nm(self, past_nm, cut_nm):
        """The li or metal1 ring: the four sides, the top one split by the gap,
        each part running past_nm beyond the last cut row."""
        sides = self._sides_nm()
        if not self.gap:
            return sides
        ox0, _oy0, ox1, _oy1 = self._outer_nm()
        _bx0, ty0, _bx1, ty1 = sides[1]
        xc, half = self._gap_centre_nm(), self._gap_free_nm() // 2
        a, b = xc - half, xc - half + self._gap_free_nm()
        return [sides[0], (ox0, ty0, a + past_nm, ty1), (b - past_nm, ty0, ox1, ty1), sides[2], sides[3]]

    def _nwell_nm(self):
        e = _nm(ring_rules()["nwell_tap_enc_um"])
        ox0, oy0, ox1, oy1 = self._outer_nm()
        return (ox0 - e, oy0 - e, ox1 + e, oy1 + e)

    # ------------------------------------------------------------ in um

    @staticmethod
    def _um(box):
        return tuple(v / 1000.0 for v in box)

    def outer_box_um(self):
        return self._um(self._outer_nm())

    def inner_box_um(self):
        return self._um(self._inner_nm())

    def boxes(self):
        """Every box as (Magic layer, x1, y1, x2, y2) in um, in painting order:
        nwell (n ring), diffusion, li, metal1, tap contacts, mcon."""
        r = ring_rules()
        licon, mcon = _nm(r["licon_um"]), _nm(r["mcon_um"])
        out = []
        if self.kind == "n":
            out.append((NWELL,) + self._um(self._nwell_nm()))
        out += [(self.diffusion,) + self._um(b) for b in self._sides_nm()]
        out += [(LOCALI,) + self._um(b) for b in self._metal_nm(_nm(r["li_licon_enc_um"]), licon)]
        out += [(METAL1,) + self._um(b) for b in self._metal_nm(_nm(r["met1_mcon_enc_dir_um"]), mcon)]
        out += [(self.contact,) + self._um(b) for b in self._rows_nm(licon, _nm(r["licon_space_um"]))]
        out += [(VIALI,) + self._um(b) for b in self._rows_nm(mcon, _nm(r["mcon_space_um"]))]
        return out

    def port_box_um(self):
        """The port: the ring's bottom left corner square, on metal1."""
        ox0, oy0, _ox1, _oy1 = self._outer_nm()
        w = _nm(self.w_um)
        return self._um((ox0, oy0, ox0 + w, oy0 + w))

    def gap_squares(self):
        """Squares of tap between the last contact rows either side of the gap
        (the contact rows as drawn; Magic's cuts sit inside them)."""
        if not self.gap:
            return 0.0
        return self._gap_free_nm() / _nm(self.w_um)

    # ------------------------------------------------------------ Magic

    def paint(self, tcl, index):
        """Paint the ring into a chitank.magic.Tcl and make its metal1 port number index."""
        for layer, x1, y1, x2, y2 in self.boxes():
            tcl.box(layer, x1, y1, x2, y2)
        tcl.port(self.port_name, METAL1, *self.port_box_um(), index)
        return tcl

    def draw(self):
        """Magic Tcl for a cell of the ring alone."""
        return self.paint(Tcl(self.name), 1)

    def schematic(self):
        """SPICE schematic of the ring alone: one net."""
        return (f"* {self.name}: {self.kind}+ tap guard ring w={self.w_um:g} um round "
                f"{self.inner_w_um:g} x {self.inner_h_um:g} um"
                + (", li and metal1 open by one gap" if self.gap else "") + "\n"
                "* written by chitank.primitives.guard_ring from its parameters\n"
                f".subckt {self.name} {self.port_name}\n"
                ".ends\n")
