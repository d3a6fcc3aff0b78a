"""Cross-coupled sky130 MOS pair (the negative conductance of an LC VCO's
core), interdigitated in one diffusion row in its guard ring, drawn from
Magic layer types and chitank.primitives.mos.

Two sides of nf fingers each, W per finger, L; sources common:

    side A: drain OUTP, gate OUTN, source S
    side B: drain OUTN, gate OUTP, source S

so that each side's gate is on the other side's drain, crossed inside the
cell. Ports OUTP, OUTN, S and the body B (the ring: a p ring round an nfet
pair, an n ring in an nwell round a pfet pair). Types are those of
chitank.primitives.mos (nfet, pfet, nfet_lvt, pfet_lvt), and so are W and
L's refusals (the kit's rules and the model's bins): the pair builds its row
as a Mos of 2 nf fingers and takes its checks and its row geometry.

Pattern "ABBA" (the only one drawn; "common_centroid", two rows in a cross,
is refused as unknown): the row is 2 nf gates in units of two fingers of one
side that share their drain column, S columns between units (a row S D S D
... S, as chitank.primitives.mos draws it). The 2 nf / 2 units (nf / 2 of each
side) follow A B B A repeated, left to right (at finger level A A B B B B A A
...). nf must be even, since every drain column is shared by two fingers of
one side: an odd nf would leave a finger whose drain column is the other
side's, or a drain at the row's end; it is refused. When nf is a multiple of 4
the units form whole ABBA groups and the two sides' centroids coincide; when
nf is 2 mod 4 the last group is A B and side A's centroid lies left of B's
by one unit pitch (two gate pitches) over nf / 2 (centroid_offset_um()).

Dummies: `dummies` dummy gates at each end of the row, drawn by
chitank.primitives.mos: each end's dummy gates join a poly strap below the
row, contacted under the S bus: a dummy's gate is tied to the source S, and
so are the dummy columns. The row's end columns are S (the units start and
end on S columns), so every dummy is shorted (drain, gate and source on S);
the schematic holds them as devices S S S B, which LVS drops.

Layout (nm on the 5 nm grid; origin at the row's bottom left diffusion
corner, as in chitank.primitives.mos):

- below the row, as chitank.primitives.mos: the real gates' end caps, the S
  columns' metal1 strips down to the metal1 bus S, the dummies' straps;
- above the row: each unit's two gates run up into a poly bar of their own
  over the unit's drain column (the bars are the gate pitch's space sd
  apart), at the height at which chitank.primitives.mos puts its gate strap;
  a polycont at the bar's left end (licon.8a from it), an li bar from it
  left to over the unit's left S column (li.5 past the polycont), an mcon
  there, and a metal1 line up from it: the unit's gate line. The S columns'
  strips go down only, so above the row the metal1 of an S column is free
  for the gate line;
- each drain column's metal1 strip runs up past the gate lines' mcon;
- two metal2 buses across the row above that: OUTP (the lower) and OUTN;
  every drain line and gate line ends on its net's bus with a via1 (its
  metal1 widened to the via1 with via.5a - via.4a along the line, the bus
  met2.5 - met2.4 past the outermost via1 along it): side A's drains and
  side B's gates on OUTP, side B's drains and side A's gates on OUTN. The
  lines to OUTN pass under the OUTP bus. The ports OUTP and OUTN are the
  buses (metal2), S the metal1 bus, B the ring's metal1;
- the guard ring (chitank.primitives.guard_ring) round the whole at the
  diffusion spacing diff/tap.3 and the li, metal1 and poly-to-tap spacings.

The lines of a side's drains and the other side's gates differ in length
(the OUTN lines pass the OUTP bus to the one above it), so the two outputs'
wiring capacitances differ a little; the extraction holds it.

Rules are read by command from the kit's Magic technology file, drc section,
each by the rule name that its message gives (SkyWater SKY130 PDK
documentation, section "Periphery Rules", tables poly, licon, li, mcon, met1,
via, met2): the transistor's and the ring's by their modules, and via.1a + 2
* via.4a, via.5a - via.4a, met2.5 - met2.4, met2.1, met2.2 here.

Schematic: the devices as Magic extracts them: each finger a device of W,
nf=1, and m the side's fingers (as chitank.primitives.mos writes it; signoff's
LVS multiplies by m alone), side A "OUTP OUTN S B", side B "OUTN OUTP S B",
and the shorted dummies.
"""
from functools import lru_cache

from chitank import tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, name_part
from chitank.primitives.guard_ring import LOCALI, METAL1, VIALI, bbox_of_shapes_nm, ring_round_nm
from chitank.primitives.mos import POLY, POLYCONT, Mos, _count, mos_rules

METAL2 = "metal2"
VIA1 = "via1"
PATTERNS = ("ABBA",)

# (key, drc keyword, rule name, type in the first list, type in the second list)
PAIR_RULES = (
    ("via1_um", "width", "via.1a + 2 * via.4a", "v1/m1", None),
    ("via1_m1_enc_um", "surround", "via.5a - via.4a", "v1/m1", None),
    ("via1_m2_enc_um", "surround", "met2.5 - met2.4", "v1/m2", None),
    ("met2_width_um", "width", "met2.1", "allm2", None),
    ("met2_space_um", "spacing", "met2.2", "allm2", "allm2"),
)

# Mos roles that the pair draws otherwise: its gate strap, pad and drain bus
# become the units' bars, the gate lines and the two output buses.
_MOS_ROLES_REPLACED = {"gate strap", "gate li", "G pad", "gate contact", "gate mcon", "D strip", "D bus"}


def _nm(x_um):
    return round(x_um * 1000)


@lru_cache(maxsize=None)
def pair_rules(tech_path=None):
    """The pair's rule values in um, with the transistor's and the ring's."""
    out = dict(mos_rules(tech_path))
    out.update(tech.drc_rules(PAIR_RULES, tech_path))
    return out


def unit_sides(units, pattern="ABBA"):
    """The side ("A" or "B") of each of the row's units, left to right."""
    if pattern != "ABBA":
        raise ParameterError(f"pattern = {pattern!r}: only {', '.join(PATTERNS)}")
    return [("A", "B", "B", "A")[k % 4] for k in range(units)]


class Pair:
    """Cross-coupled pair of a type of chitank.primitives.mos.TYPES: nf
    fingers per side of w_um, l_um (default the kit's least for the type),
    dummies dummy gates at each end (tied to S), pattern "ABBA". Ports OUTP,
    OUTN, S, B."""

    primitive = "pair"
    keys = ("type", "w", "l", "nf", "dummies", "pattern")
    defaults = {"l": None, "dummies": 1, "pattern": "ABBA"}
    ports = ["OUTP", "OUTN", "S", "B"]

    def __init__(self, type, w, l=None, nf=2, dummies=1, pattern="ABBA"):  # noqa: A002 (the kit's word)
        self.nf = _count("nf", nf, 1)
        if self.nf % 2:
            raise ParameterError(
                f"nf = {nf} is odd: each drain column is shared by two fingers of one side, so a side "
                "has an even number of fingers")
        if not isinstance(pattern, str) or pattern not in PATTERNS:
            raise ParameterError(f"pattern = {pattern!r}: only {', '.join(PATTERNS)}")
        self.pattern = pattern
        # the row: 2 nf fingers; W, L, the type and the dummies are checked by Mos
        self.row = Mos(type, w, l, 2 * self.nf, 1, dummies)
        self.type = self.row.type
        self.w_um, self.l_um, self.dummies = self.row.w_um, self.row.l_um, self.row.dummies

    # ------------------------------------------------------------ names

    @property
    def model(self):
        return self.row.model

    @property
    def ring_kind(self):
        return self.row.ring_kind

    @property
    def units(self):
        """Units of two fingers sharing a drain column, both sides."""
        return self.nf

    @property
    def name(self):
        return (f"{self.primitive}_{self.type}_w{name_part(self.w_um)}_l{name_part(self.l_um)}"
                f"_nf{self.nf}_d{self.dummies}_{self.pattern.lower()}")

    def sides(self):
        """The side of each unit, left to right."""
        return unit_sides(self.units, self.pattern)

    def gate_sides(self):
        """The side of every gate, left to right: "A", "B" or "dummy"."""
        d = self.dummies
        real = [s for s in self.sides() for _ in range(2)]
        return ["dummy"] * d + real + ["dummy"] * d

    def centroid_offset_um(self):
        """Mean gate x of side A less that of side B (0 for whole ABBA groups)."""
        xs = self.row.gate_x_nm()
        a = [x for x, s in zip(xs, self.gate_sides()) if s == "A"]
        b = [x for x, s in zip(xs, self.gate_sides()) if s == "B"]
        return (sum(a) / len(a) - sum(b) / len(b)) / 1000.0

    # ------------------------------------------------------------ geometry (nm)

    def _buses_nm(self):
        """y of the OUTP and OUTN buses (y0, y1), the line width and the via1's inset."""
        r = pair_rules()
        (pc_y0, pc_y1), _dummy = self.row._gate_stack_nm()
        v1, e1m2 = _nm(r["via1_um"]), _nm(r["via1_m2_enc_um"])
        e1m1 = _nm(r["via1_m1_enc_um"])
        e = max(e1m1, e1m2)
        line_w = max(v1 + 2 * e, _nm(r["met2_width_um"]))
        y_p = pc_y1 + _nm(r["met1_mcon_enc_dir_um"])
        y_n = y_p + line_w + _nm(r["met2_space_um"])
        return {"OUTP": (y_p, y_p + line_w), "OUTN": (y_n, y_n + line_w)}, line_w, (line_w - v1) // 2

    @lru_cache(maxsize=None)
    def shapes_nm(self):
        """Every shape as (Magic layer, box in nm, role), in painting order."""
        r = pair_rules()
        row = self.row
        W, L = _nm(self.w_um), _nm(self.l_um)
        c, mc, v1 = _nm(r["licon_um"]), _nm(r["mcon_um"]), _nm(r["via1_um"])
        l8, l8a = _nm(r["poly_licon_enc_um"]), _nm(r["poly_licon_enc_dir_um"])
        li5 = _nm(r["li_pc_enc_um"])
        m14, m15 = _nm(r["met1_mcon_enc_um"]), _nm(r["met1_mcon_enc_dir_um"])
        e1m2 = _nm(r["via1_m2_enc_um"])
        (pc_y0, pc_y1), _dummy = row._gate_stack_nm()
        buses, line_w, v_in = self._buses_nm()
        gx = row.gate_x_nm()
        cols = row.columns_nm()
        d = self.dummies

        mos_shapes = []
        for layer, b, role in row.shapes_nm():
            if role in _MOS_ROLES_REPLACED:
                continue
            if role == "gate poly" and b[1] == W:
                continue  # the real gates' poly up into the strap: the units' bars instead
            mos_shapes.append((layer, b, role))

        poly, pcs, lis, mcons, m1, vias = [], [], [], [], [], []
        bus_x = {"OUTP": [], "OUTN": []}

        def line(x0, x1, y0, net, role):
            """A metal1 line from y0 up to its net's bus, a via1 on it there."""
            by0, by1 = buses[net]
            xc = (x0 + x1) // 2
            m1.append((METAL1, (x0, y0, x1, by0), role))
            m1.append((METAL1, (xc - v1 // 2, by0, xc - v1 // 2 + v1, by1), f"{role} via pad"))
            vias.append((VIA1, (xc - v1 // 2, by0 + v_in, xc - v1 // 2 + v1, by0 + v_in + v1), f"{role} via1"))
            bus_x[net].append((xc - v1 // 2, xc - v1 // 2 + v1))

        bar_y = (pc_y0 - l8, pc_y1 + l8)
        for j, side in enumerate(self.sides()):
            gate_net = "OUTN" if side == "A" else "OUTP"
            drain_net = "OUTP" if side == "A" else "OUTN"
            tag = f"unit {j} side {side}"
            gl, gr = gx[d + 2 * j], gx[d + 2 * j + 1]
            s_net, s_box = cols[d + 2 * j]
            d_net, d_box = cols[d + 2 * j + 1]
            assert s_net == "S" and d_net == "D"
            # the two gates up into the unit's bar
            poly.append((POLY, (gl, W, gl + L, bar_y[1]), f"{tag} gate poly"))
            poly.append((POLY, (gr, W, gr + L, bar_y[1]), f"{tag} gate poly"))
            poly.append((POLY, (gl, bar_y[0], gr + L, bar_y[1]), f"{tag} gate bar"))
            pc = (gl + l8a, pc_y0, gl + l8a + c, pc_y1)
            pcs.append((POLYCONT, pc, f"{tag} gate contact"))
            # li from the polycont left to over the unit's left S column, an mcon there
            sx = (s_box[0] + s_box[2]) // 2
            mcon = (sx - mc // 2, pc_y0, sx - mc // 2 + mc, pc_y1)
            lis.append((LOCALI, (mcon[0], pc_y0, pc[2] + li5, pc_y1), f"{tag} gate li"))
            mcons.append((VIALI, mcon, f"{tag} gate mcon"))
            line(mcon[0] - m14, mcon[2] + m14, pc_y0 - m15, gate_net, f"{tag} gate line {gate_net}")
            # the drain column's strip up to its bus
            line(d_box[0] - m14, d_box[2] + m14, d_box[1] - m15, drain_net, f"{tag} drain line {drain_net}")

        m2 = []
        for net in ("OUTP", "OUTN"):
            x0 = min(a for a, _b in bus_x[net]) - e1m2
            x1 = max(b for _a, b in bus_x[net]) + e1m2
            m2.append((METAL2, (x0, buses[net][0], x1, buses[net][1]), f"{net} bus"))

        # painting order: the row (diffusion and gates first), the bars, li, metal1, metal2, contacts, vias
        first = [s for s in mos_shapes if s[0] not in (row.contact, POLYCONT, VIALI)]
        cuts = [s for s in mos_shapes if s[0] in (row.contact, POLYCONT, VIALI)]
        return tuple(first + poly + lis + m1 + m2 + cuts + pcs + mcons + vias)

    def port_boxes_nm(self):
        """{port: (layer, box)} of OUTP, OUTN and S (B is the ring's)."""
        boxes = {role: (layer, b) for layer, b, role in self.shapes_nm()
                 if role in ("OUTP bus", "OUTN bus", "S bus")}
        return {"OUTP": boxes["OUTP bus"], "OUTN": boxes["OUTN bus"], "S": boxes["S bus"]}

    def bbox_nm(self):
        return bbox_of_shapes_nm(self.shapes_nm())

    def ring(self):
        """The guard ring: diff/tap.3 (and the li, metal1 and poly-to-tap
        spacings) clear of everything the pair draws; port B."""
        r = pair_rules()
        cl = _nm(max(r["diff_space_um"], r["poly_tap_space_um"], r["li_space_um"], r["met1_space_um"]))
        return ring_round_nm(self.ring_kind, self.bbox_nm(), cl)

    # ------------------------------------------------------------ Magic

    def draw(self):
        """Magic Tcl for the cell: ports OUTP, OUTN, S, B in that order."""
        um = lambda b: tuple(v / 1000.0 for v in b)  # noqa: E731
        t = Tcl(self.name)
        self.ring().paint(t, 4)
        for layer, b, _role in self.shapes_nm():
            t.box(layer, *um(b))
        for k, port in enumerate(("OUTP", "OUTN", "S"), 1):
            layer, b = self.port_boxes_nm()[port]
            t.port(port, layer, *um(b), k)
        return t

    def schematic(self):
        """SPICE schematic of the cell, written from its parameters, apart from the layout."""
        w, l_ = f"{self.w_um:g}", f"{self.l_um:g}"
        lines = [f"* {self.name}: cross-coupled {self.model} pair, {self.nf} fingers per side of W {w} um, "
                 f"L {l_} um, pattern {self.pattern}, {self.dummies} dummy gate(s) at each end, "
                 f"in a {self.ring_kind}+ guard ring (B)",
                 "* written by chitank.primitives.pair from the cell's parameters: each finger is a device "
                 "of W, nf=1, and m counts a side's fingers",
                 f".subckt {self.name} OUTP OUTN S B",
                 "* side A: drain OUTP, gate OUTN; side B: drain OUTN, gate OUTP",
                 f"XMA OUTP OUTN S B {self.model} W={w} L={l_} nf=1 m={self.nf}",
                 f"XMB OUTN OUTP S B {self.model} W={w} L={l_} nf=1 m={self.nf}"]
        if self.dummies:
            lines.append("* dummies: gate and contacts tied to S")
            lines.append(f"XMD S S S B {self.model} W={w} L={l_} nf=1 m={2 * self.dummies}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
