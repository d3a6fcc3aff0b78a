"""Tile test cell: a met5 spiral and an NMOS cross-coupled pair inside the
tile's p+ ring, as the VCO tile will hold them.

Parts, each drawn by its own generator and composed here:

- the spiral (chitank.primitives.spiral, SquareSpiral or OctagonSpiral),
  optionally over its slotted met1 ground shield (chitank.primitives.shield),
  at the tile's origin, as in its own cell: so that the spiral read-back
  (chitank.check.spiral) of the tile's GDS gives the spiral's own segments;
- the pair (chitank.primitives.pair, Pair) with its own p+ ring, shifted
  east of the spiral;
- the tile ring (chitank.primitives.guard_ring, GuardRing of kind "p" with
  gap=True) round both: its p+ diffusion closed, its li and metal1 opened by
  one gap in the middle of its top side with GAP_SQUARES squares of p+ between
  the last contacts either side (chitank: review table, section 2, "Second
  review of the plan", case 1).

Placement (um on the kit's 5 nm grid):

- the pair's ring stands CLEARANCE_UM east of everything the spiral draws
  (turns, leads, the B stack and the shield's spine, read from the spiral's
  Magic Tcl), so at least CLEARANCE_UM from its outer turn; its centre is
  within one grid step of y = 0, the spiral's centre. CLEARANCE_UM, 20 um,
  is a stated choice for this test cell, meant to keep the pair out of the
  spiral's near field; no field computation here sets it (issue 10, item 2
  asks only for a pair in its ring beside the spiral);
- the tile ring's inner box is the bounding box of the spiral's drawing and
  the pair's ring grown by the largest of the spacings diff/tap.3, poly.5,
  li.3 and met1.2 (the rules that Pair.ring() keeps round the pair, read by
  command from the kit's Magic technology file by chitank.primitives.pair)
  and met1.3b, the spacing of metal1 wider than 3 um (the shield's spine is
  4 um wide) to other metal1, read here from the same file's drc section
  ("widespacing" line; SkyWater SKY130 PDK documentation, section "Periphery
  Rules", table met1). Magic's full DRC of a first build without met1.3b
  (0.27 um, diff/tap.3, the largest of the four) reported met1.3b between
  the spine and the tile ring's metal1.

Nets. The pair's ring (its body B) and the tile ring are both p+ taps on the
one substrate, so Magic extracts them as one net: the tile has one port VSS
for both, a metal1 label on the tile ring, and the pair's ring carries no
label. The shield, when drawn, joins that net by a metal1 strap spine_um wide
from its port corner (the spine's bottom left square) straight down to the
tile ring's bottom side; the strap joins two open metal1 figures (the spine,
open at its gap, and the tile ring's metal1, open at its gap) at one place,
so it closes no loop. Ports, in order: A, B (the spiral's), OUTP, OUTN, S
(the pair's), VSS.

The pair must be NMOS (nfet or nfet_lvt), as issue 10, item 2 asks of the
tile's test pair: its p ring is a p+ tap on the tile ring's substrate. A pfet
pair (an n ring in an nwell) is refused, as is any other type.

Schematic: the spiral's and the pair's schematics composed, their device
lines renamed onto the tile's nets (the pair's B and the shield's VSS on VSS).
"""
import re
from functools import lru_cache

from chitank import tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, number
from chitank.primitives.guard_ring import METAL1, GuardRing
from chitank.primitives.mos import TYPES
from chitank.primitives.pair import Pair, pair_rules
from chitank.primitives.spiral import OctagonSpiral, SquareSpiral

SHAPES = {"square": SquareSpiral, "octagon": OctagonSpiral}
CLEARANCE_UM = 20.0  # pair's ring to everything the spiral draws: a stated choice (module docstring)
PORTS = ["A", "B", "OUTP", "OUTN", "S", "VSS"]
_UM = r"(-?\d+\.\d+)um"


def _nm(x_um):
    return round(x_um * 1000)


@lru_cache(maxsize=None)
def wide_met1_space_um(tech_path=None):
    """met1.3b: the spacing of metal1 wider than 3 um to other metal1, um,
    from the drc line "widespacing allm1 WIDTH ... SPACE" whose message ends
    "(met1.3b)" (chitank.tech's reader knows no widespacing keyword). Both
    such lines must give one value, or the kit is refused."""
    lines, um_per_unit = tech._drc_lines(tech_path)
    values = {int(toks[3]) for kw, toks, msg in lines
              if kw == "widespacing" and msg.endswith("(met1.3b)") and len(toks) > 3
              and toks[3].isdigit()}
    if len(values) != 1:
        raise tech.KitError(f"rule met1.3b (widespacing): values {sorted(values)} in the Magic "
                            "technology file, one expected")
    return round(values.pop() * um_per_unit, 9)


def tile_ring_space_um():
    """The spacing kept between the tile ring and what it holds, um."""
    r = pair_rules()
    return max(r["diff_space_um"], r["poly_tap_space_um"], r["li_space_um"], r["met1_space_um"],
               wide_met1_space_um())


def drawn_bbox_nm(tcl):
    """Bounding box, nm, of every box and polygon that a chitank.magic.Tcl paints or labels."""
    xs, ys = [], []
    for line in tcl.lines:
        if line.startswith("box values ") or line.startswith("polygon "):
            vals = [round(float(v) * 1000) for v in re.findall(_UM, line)]
            xs += vals[0::2]
            ys += vals[1::2]
    if not xs:
        raise ParameterError(f"{tcl.cell}: the Tcl paints nothing")
    return min(xs), min(ys), max(xs), max(ys)


def _shift(box_nm, dx_nm, dy_nm):
    x0, y0, x1, y1 = box_nm
    return x0 + dx_nm, y0 + dy_nm, x1 + dx_nm, y1 + dy_nm


def _um(box_nm):
    return tuple(v / 1000.0 for v in box_nm)


class Tile:
    """A met5 spiral (shape "square" or "octagon", n, w_um, s_um, dout_um, over
    its shield when shield is true) and a cross-coupled NMOS pair (type,
    pair_w_um, pair_l_um, nf, dummies, pattern, as chitank.primitives.pair.Pair)
    inside the tile's p+ ring. Ports A, B, OUTP, OUTN, S, VSS."""

    primitive = "tile"
    keys = ("shape", "n", "w", "s", "dout", "shield", "type", "pair_w", "pair_l", "nf", "dummies", "pattern")
    defaults = {"shield": False, "pair_l": None, "dummies": 1, "pattern": "ABBA"}
    ports = PORTS

    def __init__(self, shape, n, w, s, dout, type, pair_w, nf, shield=False, pair_l=None,  # noqa: A002
                 dummies=1, pattern="ABBA"):
        if not isinstance(shape, str) or shape not in SHAPES:
            raise ParameterError(f"shape = {shape!r}: only {' or '.join(SHAPES)}")
        if not isinstance(shield, bool):
            raise ParameterError(f"shield = {shield!r} is not true or false")
        self.shape = shape
        self.spiral = SHAPES[shape](number("n", n), number("w", w), number("s", s), number("dout", dout),
                                    shield="met1" if shield else "none")
        if not isinstance(type, str) or type not in TYPES:
            raise ParameterError(f"type = {type!r}: only {', '.join(t for t in TYPES if TYPES[t][3] == 'p')} "
                                 "(the tile's pair is NMOS)")
        if TYPES[type][3] != "p":
            raise ParameterError(f"type = {type!r}: the tile's pair is NMOS, in a p+ ring inside the tile's "
                                 f"p+ ring; only {', '.join(t for t in TYPES if TYPES[t][3] == 'p')}")
        self.pair = Pair(type, number("pair_w", pair_w), None if pair_l is None else number("pair_l", pair_l),
                         nf, dummies, pattern)
        self.shield = shield
        self.ring()  # refuses a ring that can't be drawn (its gap needs room)

    # ------------------------------------------------------------ names

    @property
    def name(self):
        return (f"{self.primitive}_{self.spiral.name[len('spiral_'):]}"
                f"_{self.pair.name[len('pair_'):]}")

    # ------------------------------------------------------------ geometry (nm)

    def _spiral_alone(self):
        """The spiral without its shield: what spiral.draw() paints apart from the shield."""
        sp = self.spiral
        return type(sp)(sp.n, sp.w_um, sp.s_um, sp.dout_um)

    def spiral_bbox_nm(self):
        """Everything the spiral's own cell draws, shield included."""
        return drawn_bbox_nm(self.spiral.draw())

    def pair_offset_nm(self):
        """(dx, dy) that moves the pair from its own origin into the tile."""
        g = _nm(pair_rules()["grid_um"])
        ox0, oy0, _ox1, oy1 = (_nm(v) for v in self.pair.ring().outer_box_um())
        _sx0, _sy0, sx1, _sy1 = self.spiral_bbox_nm()
        dx = sx1 + _nm(CLEARANCE_UM) - ox0
        dy = -((oy0 + oy1) // 2 // g * g)
        return dx, dy

    def pair_ring_box_nm(self):
        """The outer box of the pair's ring in the tile."""
        dx, dy = self.pair_offset_nm()
        return _shift(tuple(_nm(v) for v in self.pair.ring().outer_box_um()), dx, dy)

    def clearance_um(self):
        """Distances, um, from the spiral's drawing to the pair's ring: the gap
        in x between the spiral's bounding box and the ring, and from the outer
        turn's edge (dout/2)."""
        sx1 = self.spiral_bbox_nm()[2]
        px0 = self.pair_ring_box_nm()[0]
        return (px0 - sx1) / 1000.0, (px0 - _nm(self.spiral.dout_um) // 2) / 1000.0

    def ring(self):
        """The tile ring: a p+ GuardRing with its li and metal1 gap, port VSS."""
        cl = _nm(tile_ring_space_um())
        sx0, sy0, sx1, sy1 = self.spiral_bbox_nm()
        px0, py0, px1, py1 = self.pair_ring_box_nm()
        x0, y0 = min(sx0, px0) - cl, min(sy0, py0) - cl
        x1, y1 = max(sx1, px1) + cl, max(sy1, py1) + cl
        return GuardRing("p", (x1 - x0) / 1000.0, (y1 - y0) / 1000.0, gap=True, port="VSS",
                         x0=x0 / 1000.0, y0=y0 / 1000.0)

    def strap_box_um(self):
        """The metal1 strap from the shield's port corner down to the tile
        ring's bottom side, or None without a shield."""
        if not self.shield:
            return None
        px0, _py0, px1, py1 = self.spiral.shield.port_box_um()
        oy0 = self.ring().outer_box_um()[1]
        return (px0, oy0, px1, py1)

    def outer_box_um(self):
        return self.ring().outer_box_um()

    def area_um2(self):
        x0, y0, x1, y1 = self.outer_box_um()
        return (x1 - x0) * (y1 - y0)

    # ------------------------------------------------------------ Magic

    def draw(self):
        """Magic Tcl for the cell: ports A, B, OUTP, OUTN, S, VSS in that order."""
        t = Tcl(self.name)
        # the spiral as its own draw() paints it (ports A 1, B 2), at the origin
        alone = self._spiral_alone().draw()
        load = next(i for i, ln in enumerate(alone.lines) if ln.startswith("load "))
        t.lines += alone.lines[load + 1:]
        if self.shield:
            for layer, *b in self.spiral.shield.boxes():
                t.box(layer, *b)
            t.box(METAL1, *self.strap_box_um())
        # the pair and its ring, shifted; the ring unlabelled (it is VSS)
        dx, dy = self.pair_offset_nm()
        for layer, *b in self.pair.ring().boxes():
            t.box(layer, *_um(_shift(tuple(_nm(v) for v in b), dx, dy)))
        for layer, b, _role in self.pair.shapes_nm():
            t.box(layer, *_um(_shift(b, dx, dy)))
        for k, port in enumerate(("OUTP", "OUTN", "S"), 3):
            layer, b = self.pair.port_boxes_nm()[port]
            t.port(port, layer, *_um(_shift(b, dx, dy)), k)
        self.ring().paint(t, 6)
        return t

    # ------------------------------------------------------------ schematic

    @staticmethod
    def _devices(text, nets):
        """Device lines of a one-subckt schematic with its port names mapped by nets."""
        out, ports = [], None
        for line in text.splitlines():
            tok = line.split()
            if not tok or tok[0].startswith("*"):
                continue
            if tok[0].lower() == ".subckt":
                ports = tok[2:]
                continue
            if tok[0].lower() == ".ends":
                break
            if ports is None:
                raise ParameterError("a device line before .subckt")
            mapped = [tok[0]]
            for t in tok[1:]:
                mapped.append(nets[t] if "=" not in t and t in ports else t)
            out.append(" ".join(mapped))
        return out

    def schematic(self):
        """SPICE schematic of the cell, written from its parameters, apart from the
        layout: the spiral's and the pair's schematics, composed."""
        sp, pr = self.spiral, self.pair
        lines = [f"* {self.name}: {sp.shape} met5 spiral n={sp.n:g} w={sp.w_um:g} s={sp.s_um:g} "
                 f"dout={sp.dout_um:g} um" + (" over its slotted met1 shield" if self.shield else "")
                 + f", and a cross-coupled {pr.model} pair, {pr.nf} fingers per side of W {pr.w_um:g} um, "
                 f"L {pr.l_um:g} um, inside the tile's p+ ring",
                 "* written by chitank.primitives.tile from the cell's parameters: the schematics of "
                 f"{sp.name} and {pr.name} composed",
                 "* VSS: the tile ring and the pair's ring (its body B), p+ taps on one substrate"
                 + (", and the shield, strapped to the tile ring" if self.shield else ""),
                 f".subckt {self.name} {' '.join(PORTS)}"]
        spiral_nets = {"A": "A", "B": "B", "VSS": "VSS"}
        pair_nets = {"OUTP": "OUTP", "OUTN": "OUTN", "S": "S", "B": "VSS"}
        lines += self._devices(sp.schematic(), spiral_nets)
        lines += self._devices(pr.schematic(), pair_nets)
        lines.append(".ends")
        return "\n".join(lines) + "\n"
