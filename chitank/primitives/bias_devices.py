"""The devices of the VCO's bias in one test cell (primitive "bias_devices"):
two sky130_fd_pr__res_xhigh_po resistors and the 1:count pnp_05v5 group,
side by side, drawn by chitank's own generators
(chitank.primitives.res_xhigh_po, chitank.primitives.pnp,
chitank.primitives.guard_ring); no kit cell or device generator is used.

The bias is VBE/R plus dVBE/R (plan, section 2): a CTAT current VBE1 / R_A
and a PTAT current dVBE / R_B, dVBE = VBE1 - VBE8 of the 1:8 pnp group at
equal emitter currents. The library's cell (designs/primitives/cells.toml)
takes:

- the pnp group at the kit's 3.4 x 3.4 um emitter: with 10 uA into E1 and
  10 uA into the 8 (the pnp bench, chitank/bench/pnp.py, on the group's
  schematic with the kit's tt models) dVBE is 2.0% above (k T / q) ln 8 at
  27 C and 1.8% to 2.5% above it from -40 to 125 C; at the 0.68 x 0.68 um
  emitter it is 17% to 23% above (the same runs), E1 at 21.6 uA/um2 (10 uA
  into 0.46 um2) against 0.87 uA/um2 at 3.4 um. VBE1 at 10 uA is 0.740 V at
  27 C (same run);
- R_A, the VBE/R resistor: about 50 kohm (VBE1 / R_A about 14.8 uA at tt),
  w = 0.69 um, the narrowest width that the kit's model gives no
  narrow-width term (its max(0.69 - w, 0), the kit's resistor model file),
  so the most squares for the area, 2 segments of l = 7.925 um;
- R_B, the dVBE/R resistor: about 5.5 kohm (dVBE / R_B about 10 uA at tt,
  the pnp bench's current), w = 2.85 um, so that its few squares are not
  short (each segment 1.3 squares; the two ends' head resistance is 3% of R
  against 5% at 1.41 um), 2 segments of l = 3.775 um.

Resistances: the kit's sheet and head terms, rs leff / w' + 2 e / (w' + f)
per segment (read from the kit's model text by tests/test_res_xhigh_po.py
and tests/test_bench_res.py): 2 kohm/sq at tt, weff = w - 0.056 um. The two
benches on this cell's schematic, with the headers that signoff writes for
the corners of signoff/primitives.limits.toml (tt 27 C; ss 100 C, res
high; ff -40 C, res low), give

    corner   R_A kohm   R_B kohm   VBE1 V   dVBE mV   VBE1/R_A + dVBE/R_B uA
    tt        49.99      5.498     0.7403    54.88     14.81 + 9.98 = 24.79
    ss        57.44      6.298     0.6163    68.45     10.73 + 10.87 = 21.60
    ff        42.50      4.674     0.8473    42.52     19.94 + 9.10 = 29.04

(the sums are the two quotients of each row added): the resistors follow the kit's sheet resistance corners,
2000 +- 300 ohm/sq (parameters_res_high and _low), and not the temperature:
ngspice applies no tc1 or tc2 to the kit's body resistor, whose r is an
expression of node voltages (google/skywater-pdk issue 169; the listed
xfail of tests/test_bench_res.py). So the reference moves -13% at ss and
+17% at ff; VBE1 / R_A alone would move -28% and +35%.

Layout (nm on the 5 nm grid; the group's own frame: the lower left corner
of its device (0, 0)'s emitter at the origin):

- the pnp group (chitank.primitives.pnp.PnpGroup) as it draws itself: its
  p+ collector ring, port C, and its ports E1 (right), E<count> (left), B
  (bottom) on metal2 outside the ring;
- left of it, a gap from the group's collector ring, one p+ ring
  (chitank.primitives.guard_ring, no port of its own) round both
  resistors, R_A left, R_B right, their first bodies' lower contacts level,
  each the resistor spacing s_r from the other and from the ring: the
  largest of poly.9 (to diffusion and to poly) and rpm.3 + rpm.6 + nsd.5a
  (as chitank.primitives.mim_bank reads them);
- the gap between the two rings: the group's E<count> port (its metal2 one
  line width past its ring) and the metal2 spacing (met2.2), and at least
  the tap spacing (diff/tap.3); a metal1 bridge across it on the rings'
  bottom sides joins the resistors' ring to the collector ring;
- each resistor end: metal1 over its contact, an mcon area (met1.5 inside
  the contact), a via1 area (via.5a - via.4a and met2.5 - met2.4 inside it),
  metal2 over the contact and a metal2 line (the group's line width) from
  it straight out past the ring, down from a lower contact, up from an
  upper one; the port is the line's part outside the ring.

Ports: RA1 RA2 RB1 RB2 E1 E<count> B C. The substrate is one net, C: the
pnps' collector (the p substrate under their wells) and the resistors'
third terminal (the substrate under their bodies), tied by the two p+ rings
joined in metal1. The pnp's base B and emitters are the group's.

Schematic: the devices as Magic extracts them (tests/test_bias_devices.py
compares them): each resistor segment sky130_fd_pr__res_xhigh_po_<w> with
l, in series through the straps, the substrate C third; the pnps collector,
base, emitter, 1 on E1 and count (m) on E<count>.
"""
from chitank import mimrules, tech
from chitank.magic import Tcl
from chitank.primitives import name_part
from chitank.primitives.guard_ring import LOCALI, METAL1, NSUBDIFF, PSUBDIFF, VIALI, GuardRing
from chitank.primitives.pnp import EMITTER, METAL2, PNP, VIA1, PnpGroup, pnp_rules
from chitank.primitives.res_xhigh_po import ResXhighPo

# (key, drc keyword, rule name, type in the first list, type in the second list), as
# chitank.primitives.mim_bank reads them: the resistors' spacing to the ring's tap
SPACE_RULES = (
    ("res_diff_space_um", "spacing", "poly.9", "uhrpoly", "alldiff"),
    ("res_poly_space_um", "spacing", "poly.9", "uhrpoly", "*poly"),
    ("res_ndiff_space_um", "spacing", "rpm.3 + rpm.6 + nsd.5a", "uhrpoly", "allndifflv"),
)
RESISTORS = ("A", "B")


def _nm(x_um):
    return round(x_um * 1000)


def space_rules(tech_path=None):
    """The resistors' spacing rules in um, from the kit's Magic technology file."""
    return tech.drc_rules(SPACE_RULES, tech_path)


class BiasDevices:
    """R_A (ra_w wide, segments of ra_l), R_B (rb_w, segments of rb_l), both
    sky130_fd_pr__res_xhigh_po at the kit's widths, and the 1:count pnp_05v5
    group of emitter pnp_w by pnp_l in common centroid; the substrate C."""

    primitive = "bias_devices"
    keys = ("ra_w", "ra_l", "rb_w", "rb_l", "pnp_w", "pnp_l", "segments", "count")
    defaults = {"segments": 1, "count": 8}

    def __init__(self, ra_w, ra_l, rb_w, rb_l, pnp_w, pnp_l, segments=1, count=8):
        self.res = {"A": ResXhighPo(ra_w, ra_l, segments), "B": ResXhighPo(rb_w, rb_l, segments)}
        self.segments = segments
        self.group = PnpGroup(pnp_w, pnp_l, count)
        self.count = self.group.count

    @property
    def name(self):
        a, b = self.res["A"], self.res["B"]
        return (f"{self.primitive}_rw{name_part(a.w_um)}_{name_part(b.w_um)}"
                f"_l{name_part(a.l_um)}_{name_part(b.l_um)}_s{self.segments}_{self.group.name}")

    @property
    def ports(self):
        return [f"R{k}{e}" for k in RESISTORS for e in (1, 2)] + self.group.ports

    # ------------------------------------------------------------ geometry (nm)

    def spacing_nm(self):
        """s_r: the resistors' spacing from each other and from the ring."""
        return _nm(max(space_rules().values()))

    def gap_nm(self):
        """Between the resistors' ring and the group's collector ring."""
        r = pnp_rules()
        g = _nm(r["grid_um"])
        need = max(self.group.array.ext + _nm(r["met2_space_um"]), _nm(r["diff_space_um"]))
        return -(-need // g) * g

    def layout_nm(self):
        """{"shapes": [(layer, box, role)] in painting order (the group's
        first, as it paints them), "ports": {port: (layer, box)} but C,
        "group_ring": the group's collector ring (port C), "res_ring": the
        resistors' ring, "res_x": {A, B: x of the first body's left edge},
        "res_y": y of the bodies' lower edges}."""
        r = pnp_rules()
        grp = self.group
        arr = grp.array
        g = arr.g
        s_r = self.spacing_nm()
        lc = {k: _nm(res.contact_length_um()) for k, res in self.res.items()}
        wide = {k: _nm(res.width_um()) for k, res in self.res.items()}
        body = {k: _nm(res.body_length_um()) for k, res in self.res.items()}
        wb = arr.wb
        # the resistors' ring: inner box round both resistors, s_r from them; the bodies' lower
        # edges level, max(lc) above the inner box's bottom less s_r
        inner_w = s_r + wide["A"] + s_r + wide["B"] + s_r
        up = s_r + max(lc.values())
        inner_h = up + max(body[k] + lc[k] for k in RESISTORS) + s_r
        gout = arr.collector_outer()
        ix1 = gout[0] - self.gap_nm() - wb          # inner right edge
        ix0 = ix1 - inner_w
        iy0 = gout[1] + wb                           # bottom sides level with the group's
        ring = GuardRing("p", inner_w / 1000, inner_h / 1000, w=wb / 1000, port="C", x0=ix0 / 1000, y0=iy0 / 1000)
        rout = tuple(_nm(v) for v in ring.outer_box_um())
        res_x = {"A": ix0 + s_r, "B": ix0 + s_r + wide["A"] + s_r}
        res_y = iy0 + up                             # the bodies' lower edges

        # the group, as PnpGroup draws it
        gshapes, ports = grp.layout_nm()
        order = {PNP: 0, EMITTER: 1, PSUBDIFF: 1, NSUBDIFF: 1, LOCALI: 2, METAL1: 3, METAL2: 4}
        shapes = sorted(gshapes, key=lambda s: order.get(s[0], 5))

        # the resistors, their straps, and each end's stack and metal2 line out of the ring
        res_shapes, stacks = [], []
        m15 = _nm(r["met1_mcon_enc_dir_um"])
        e1 = max(_nm(r["met1_via1_enc_dir_um"]), _nm(r["met2_via1_enc_dir_um"]))
        h = arr.wl // 2
        for k in RESISTORS:
            res = self.res[k]
            x_um, y_um = res_x[k] / 1000, res_y / 1000
            for layer, *b in res.boxes(x_um, y_um) + res.strap_boxes(x_um, y_um):
                res_shapes.append((layer, tuple(_nm(v) for v in b), f"R_{k} {layer}"))
            for end, b_um in res.end_boxes(x_um, y_um).items():
                port = f"R{k}{end[1]}"
                c = tuple(_nm(v) for v in b_um)
                xc = (c[0] + c[2]) // 2 // g * g
                if c[1] < res_y:             # a lower contact: out through the bottom
                    line = (xc - h, rout[1] - arr.ext, xc + h, c[3])
                    pbox = (xc - h, rout[1] - arr.ext, xc + h, rout[1])
                else:                        # an upper one: out through the top
                    line = (xc - h, c[1], xc + h, rout[3] + arr.ext)
                    pbox = (xc - h, rout[3], xc + h, rout[3] + arr.ext)
                stacks += [(METAL1, c, f"{port} metal1"), (METAL2, c, f"{port} metal2"),
                           (METAL2, line, f"{port} line"),
                           (VIALI, (c[0] + m15, c[1] + m15, c[2] - m15, c[3] - m15), f"{port} mcon"),
                           (VIA1, (c[0] + e1, c[1] + e1, c[2] - e1, c[3] - e1), f"{port} via1")]
                ports[port] = (METAL2, pbox)
        bridge = (rout[2] - wb, rout[1], gout[0] + wb, rout[1] + wb)
        shapes += res_shapes + [(METAL1, bridge, "substrate bridge")] + stacks
        return {"shapes": shapes, "ports": ports, "group_ring": arr.collector_ring(), "res_ring": ring,
                "res_x": res_x, "res_y": res_y}

    def shapes_nm(self, layer=None, role=None):
        return [b for lay, b, rl in self.layout_nm()["shapes"]
                if (layer is None or lay == layer) and (role is None or role in rl)]

    def bbox_nm(self):
        lay = self.layout_nm()
        boxes = [b for _l, b, _r in lay["shapes"]] + [b for _l, b in lay["ports"].values()]
        for ring in (lay["group_ring"], lay["res_ring"]):
            boxes += [tuple(_nm(v) for v in b[1:]) for b in ring.boxes()]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                max(b[3] for b in boxes))

    # ------------------------------------------------------------ Magic

    def draw(self):
        """Magic Tcl for the cell, its ports in the order of ports."""
        lay = self.layout_nm()
        um = lambda b: tuple(v / 1000.0 for v in b)  # noqa: E731
        t = Tcl(self.name)
        for layer, *b in lay["res_ring"].boxes():
            t.box(layer, *b)
        for layer, b, _role in lay["shapes"]:
            t.box(layer, *um(b))
        lay["group_ring"].paint(t, len(self.ports))
        for k, port in enumerate(self.ports[:-1], 1):
            layer, b = lay["ports"][port]
            t.port(port, layer, *um(b), k)
        return t

    def schematic(self):
        """SPICE schematic of the cell, written from its parameters, apart from the layout."""
        grp = self.group
        en = f"E{self.count}"
        lines = [f"* {self.name}: the bias's devices",
                 *(f"* R_{k}: {res.segments} x {mimrules.XHIGH_PO_DEVICE} w={res.w_um:g} l={res.l_um:g} um in "
                   f"series, R{k}1 to R{k}2" for k, res in self.res.items()),
                 f"* {grp.model} (emitter {grp.w_um:g} x {grp.l_um:g} um), 1 on E1 and {self.count} on {en} in "
                 f"common centroid, common base B",
                 "* C: the substrate, the pnps' collector and the resistors' third terminal",
                 "* written by chitank.primitives.bias_devices from the cell's parameters",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for k, res in self.res.items():
            lines += res.device_lines(ends=(f"R{k}1", f"R{k}2"), sub="C", prefix=f"XR{k}", joint=f"R{k}_J")
        lines += [f"XQ1 C B E1 {grp.model}", f"XQ{self.count} C B {en} {grp.model} m={self.count}", ".ends"]
        return "\n".join(lines) + "\n"
