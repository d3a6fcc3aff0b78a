"""Slotted patterned ground shield on met1, drawn under a spiral.

A ground shield under an inductor ends the spiral's electric field on a
grounded conductor instead of the lossy substrate; patterned with slots
orthogonal to the spiral, it cuts the loop current that the spiral's magnetic
field induces in it (Through-Silicon-Via Inductor: Is It Real or Just a
Fantasy?, Sec. 1.3.2).

Why met1 and not poly. The shield's fingers carry the displacement current of
the spiral's capacitance to ground, and their resistance in series with that
capacitance is a loss. The kit's parameters_res_nom.spice gives met1 a sheet
resistance of 0.124 ohm/sq (sw_sky130_fd_pr__res_generic_m1_rs); the kit's
Magic extract section gives poly 48.2 ohm/sq ("resist (allpolynonres)/active
48200", in milliohms), close to four hundred times more. The price is
capacitance: in the kit's Magic extract section ("height" lines, bottom and
thickness in um) met1's top is 1.3761 + 0.36 = 1.7361 um above the substrate
and met5's bottom 5.3711 um, 3.6 um apart; poly's top is 0.3262 + 0.18 =
0.5062 um, 4.9 um below met5. The met1 shield raises the spiral's capacitance
to ground by about 4.865 / 3.635 = 1.34 over a poly one (the parallel-plate
part alone); its fingers, some hundreds of times less resistive, take the loss
off.

Geometry (origin at the spiral's centre; all Manhattan, on the 5 nm grid):

- footprint: the square -dout/2 .. dout/2, the spiral's outer extent (for an
  octagon its bounding square);
- fingers: the footprint is split in four triangular quadrants by its two
  diagonals. In the bottom and top quadrants the fingers run vertically, in
  the left and right quadrants horizontally: each orthogonal to the spiral
  sides above it. Fingers are finger_um wide with slot_um between neighbours.
  The bottom quadrant's fingers sit at x = x0 + k (finger + slot), x0 =
  -finger/2 rounded to the grid towards zero; the other quadrants are that set turned by 90, 180
  and 270 degrees about the centre;
- finger ends: each finger runs from the spine inward and stops slot_um short
  of the diagonal, at its point nearest the centre: a bottom finger over
  x in [a1, a2] ends at y = -max(|a1|, |a2|) - slot (for a2 <= 0 that is
  a1 - slot, at least slot below the line y = x), and so on by symmetry. Two
  fingers of neighbouring quadrants are then at least slot apart in x or in y,
  and every point within slot of a diagonal, along x or y, stays empty;
  fingers shorter than 2 finger_um are dropped;
- spine: a ring spine_um wide round the footprint, margin_um outside it
  (inner edge at R = dout/2 + margin), open by a gap 2 slot_um wide at the top
  right corner: the top side stops 2 slot short of the right side. The corner
  is where no finger meets the spine (the fingers there are the shortest, and
  are dropped), so the gap cuts no finger off and the shield has no loop. A
  top finger that would reach into the gap (possible only when slot exceeds
  2 finger) is dropped, so that every finger meets the spine over its width;
- port VSS on the spine's bottom left corner square, opposite the gap, so
  that either half of the spine runs from the port to the gap.
"""
from chitank import tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, name_part, number

QUADRANTS = ("bottom", "right", "top", "left")


def _nm(x_um):
    return round(x_um * 1000)


def _turn(box, quarter_turns):
    """A box (nm) turned counter-clockwise about the origin by 90 degrees a step."""
    x1, y1, x2, y2 = box
    for _ in range(quarter_turns % 4):
        x1, y1, x2, y2 = -y2, x1, -y1, x2
    return x1, y1, x2, y2


class Shield:
    """Slotted met1 ground shield for a spiral of outer size dout_um.

    finger_um, slot_um: finger width and slot width; spine_um: width of the
    spine ring; margin_um: from the footprint's edge out to the spine, 1 um by
    default so that the spine, wider than a finger, stays off the footprint
    with room to spare.
    """

    primitive = "shield"
    layer = tech.MET1

    def __init__(self, dout_um, finger_um=1.5, slot_um=0.5, spine_um=4.0, margin_um=1.0):
        self.dout_um = number("dout", dout_um)
        self.finger_um = number("finger", finger_um)
        self.slot_um = number("slot", slot_um)
        self.spine_um = number("spine", spine_um)
        self.margin_um = number("margin", margin_um)
        self.check()

    @property
    def name(self):
        return (f"{self.primitive}_d{name_part(self.dout_um)}_f{name_part(self.finger_um)}"
                f"_s{name_part(self.slot_um)}_p{name_part(self.spine_um)}"
                f"_m{name_part(self.margin_um)}")

    # ------------------------------------------------------------ rules

    def check(self):
        r = tech.rules()
        g = _nm(r["grid_um"])
        for key, v, step in (("dout", self.dout_um, 2 * g), ("finger", self.finger_um, g),
                             ("slot", self.slot_um, g), ("spine", self.spine_um, g),
                             ("margin", self.margin_um, g)):
            if abs(v * 1000 - round(v * 1000)) > 1e-6 or _nm(v) % step:
                what = "that puts the footprint's edge dout/2 on the grid" if key == "dout" else "grid"
                raise ParameterError(f"{key} = {v:g} um is off the {step} nm step {what}")
        if self.finger_um < r["met1_width_um"] - 1e-9:
            raise ParameterError(f"finger = {self.finger_um:g} um is below the met1 width rule "
                                 f"{r['met1_width_um']:g} um (met1.1)")
        if self.slot_um < r["met1_space_um"] - 1e-9:
            raise ParameterError(f"slot = {self.slot_um:g} um is below the met1 spacing rule "
                                 f"{r['met1_space_um']:g} um (met1.2)")
        if self.spine_um < r["met1_width_um"] - 1e-9:
            raise ParameterError(f"spine = {self.spine_um:g} um is below the met1 width rule "
                                 f"{r['met1_width_um']:g} um (met1.1)")
        if self.margin_um < 0:
            raise ParameterError(f"margin = {self.margin_um:g} um: the spine can't start inside "
                                 "the footprint")
        fingers = self._fingers_nm()
        for q in QUADRANTS:
            if not any(quad == q for quad, _b in fingers):
                raise ParameterError(
                    f"dout = {self.dout_um:g} um is too small for one finger per quadrant: a finger "
                    f"of the {q} quadrant, from the spine to slot = {self.slot_um:g} um short of the "
                    f"diagonal, would be shorter than 2 finger = {2 * self.finger_um:g} um")

    # ------------------------------------------------------------ geometry (nm)

    def _sizes_nm(self):
        return (_nm(self.dout_um) // 2, _nm(self.finger_um), _nm(self.slot_um),
                _nm(self.spine_um), _nm(self.margin_um))

    def _gap_nm(self):
        return 2 * _nm(self.slot_um)

    def _fingers_nm(self):
        """(quadrant, box) of every finger, nm; the bottom quadrant's set turned."""
        h, f, s, _sp, m = self._sizes_nm()
        g = _nm(tech.grid_um())
        r = h + m
        p = f + s
        x0 = -((f // 2) // g * g)
        bottom = []
        k_max = r // p + 2
        for k in range(-k_max, k_max + 1):
            a1 = x0 + k * p
            a2 = a1 + f
            end = -max(abs(a1), abs(a2)) - s
            if end - (-r) < 2 * f:
                continue
            bottom.append((a1, -r, a2, end))
        out = []
        for turns, q in enumerate(QUADRANTS):
            for b in bottom:
                box = _turn(b, turns)
                if q == "top" and box[2] > r - self._gap_nm():
                    continue  # it would reach into the spine's gap
                out.append((q, box))
        return out

    def _spine_nm(self):
        """The spine's four boxes: bottom, left, top (stopping at the gap), right."""
        h, _f, _s, sp, m = self._sizes_nm()
        r = h + m
        o = r + sp
        return [(-o, -o, o, -r), (-o, -r, -r, o), (-r, r, r - self._gap_nm(), o), (r, -r, o, o)]

    # ------------------------------------------------------------ in um

    @staticmethod
    def _um(box):
        return tuple(v / 1000.0 for v in box)

    def footprint_um(self):
        """The spiral's outer extent that the fingers cover, (x1, y1, x2, y2) um."""
        h = self.dout_um / 2
        return (-h, -h, h, h)

    def finger_boxes_um(self):
        """(quadrant, (x1, y1, x2, y2)) of every finger, um."""
        return [(q, self._um(b)) for q, b in self._fingers_nm()]

    def spine_boxes_um(self):
        """The spine's boxes, um: bottom, left, top (stopping at the gap), right."""
        return [self._um(b) for b in self._spine_nm()]

    def gap_box_um(self):
        """The open gap of the spine ring at the top right corner, um."""
        h, _f, _s, sp, m = self._sizes_nm()
        r = h + m
        return self._um((r - self._gap_nm(), r, r, r + sp))

    def port_box_um(self):
        """The VSS port: the spine's bottom left corner square, um."""
        h, _f, _s, sp, m = self._sizes_nm()
        r = h + m
        return self._um((-r - sp, -r - sp, -r, -r))

    def boxes(self):
        """Every met1 box as (Magic layer, x1, y1, x2, y2) in um: spine, then fingers."""
        return ([(self.layer,) + b for b in self.spine_boxes_um()]
                + [(self.layer,) + b for _q, b in self.finger_boxes_um()])

    # ------------------------------------------------------------ Magic

    def paint(self, tcl, index):
        """Paint the shield into a chitank.magic.Tcl and make VSS its port number index."""
        for layer, x1, y1, x2, y2 in self.boxes():
            tcl.box(layer, x1, y1, x2, y2)
        tcl.port("VSS", self.layer, *self.port_box_um(), index)
        return tcl

    def draw(self):
        """Magic Tcl for a cell of the shield alone."""
        return self.paint(Tcl(self.name), 1)

    def schematic(self):
        """SPICE schematic of the shield alone: one net, VSS."""
        return (f"* {self.name}: slotted met1 ground shield dout={self.dout_um:g} "
                f"finger={self.finger_um:g} slot={self.slot_um:g} um\n"
                "* written by chitank.primitives.shield from its parameters\n"
                f".subckt {self.name} VSS\n"
                ".ends\n")
