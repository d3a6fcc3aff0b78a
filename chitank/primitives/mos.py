"""Multi-finger sky130 1.8 V MOS transistor in its guard ring, drawn from
Magic layer types only.

Types, their Magic channel type, and the model that the kit's Magic
technology file extracts the channel to (its extract section, first device
line that names the channel type; read by command by model_name()):

| type     | channel | diffusion, contact | ring           |
|----------|---------|--------------------|----------------|
| nfet     | nfet    | ndiff, ndiffc      | p (psubdiff)   |
| pfet     | pfet    | pdiff, pdiffc      | n, in an nwell |
| nfet_lvt | nfetlvt | ndiff, ndiffc      | p (psubdiff)   |
| pfet_lvt | pfetlvt | pdiff, pdiffc      | n, in an nwell |

The lvt channels need no implant type of their own: the kit's gdsii output
style writes the LVTN layer round nfetlvt and pfetlvt, and the n+ or p+
implants round the diffusions.

Layout (nm on the 5 nm grid; x along the row, y along the fingers; origin at
the row's bottom left diffusion corner):

- one diffusion row 0..W high holds the m copies of nf fingers side by side
  (a copy's last source or drain column is the next copy's first, so the row
  is a chain of nf m gates, columns alternating S, D, S, ...), with
  `dummies` dummy gates more at each end; the row ends end_ext past the
  outermost gates: a contact with licon.11 and licon.5a, at least poly.7;
- every diffusion column between two gates, and the two end columns, carries a
  contact row (ndiffc or pdiffc) licon.5c inside the diffusion's long edges,
  an li strip over it running li.5 past its ends, an mcon row and a metal1
  strip met1.4 wider each side;
- the gates are sd apart: a contact with licon.11 either side, and at least
  the poly, li, mcon and metal1 spacings between neighbouring columns;
- gate strap: the real gates run up into a poly strap over the whole row,
  poly.8 + poly.2 above the diffusion (clear of the dummies' end caps), with a
  polycont row licon.8a short of its ends, an li bar over it, and an mcon on
  the li bar's left end under the metal1 pad G, left of the row; the pad is
  square, large enough for met1.5 round the mcon and met1.6;
- drain: the D columns' metal1 strips run up over the gate strap to the
  metal1 bus D; source: the S columns' strips run down to the metal1 bus S;
- dummies: each end's dummy gates join a poly strap of their own below the
  row, with a polycont, li and mcon under the S bus: a dummy's gate is tied to
  S, and so are the dummy columns' contacts. Every dummy is then shorted
  (drain, gate and source on S), but for the innermost dummy at the right end
  when nf m is odd, whose inner column is a drain: that one is an off
  transistor from D to S, and the schematic holds it;
- the guard ring (chitank.primitives.guard_ring) round the whole, at the
  diffusion spacing diff/tap.3 from everything drawn: a p ring round an nfet,
  an n ring in an nwell round a pfet; its metal1 is the port B, the body.

Sizes: W (per finger) and L are refused outside the kit's rules (diff/tap.2
transistor width, poly.1a gate length, poly.1b for the lvt pfet) and outside
the model's bins, read by command from the kit's model file
(libs.tech/combined/continuous/models_fet.spice, the model's .subckt and its
.model cards with lmin, lmax, wmin, wmax). A size is in a bin when
lmin <= L <= lmax and wmin <= W <= wmax, both ends held: ngspice on the
kit's models finds a model for sizes on bin edges (W 5 um at L 0.15 um, W 7 um
at L 0.18 um) and none for L 5 nm past the last lmax (the tests
test_ngspice_bins and test_ngspice_finds_no_model_past_the_bins run it).

Schematic: ngspice picks a bin by the instance's W, not by W / nf (W 20 nf 4
L 0.15 um takes a bin that holds 20 um and not 5 um, while each drawn finger
of 5 um, as Magic extracts it, is in a bin that holds 5 um; test_ngspice_bins
runs it). So the schematic gives the finger's W with nf=1 and the fingers of
all copies as m, which simulates the bin that the layout's fingers have;
signoff's LVS multiplies by m alone.
"""
import math
import re
from functools import lru_cache
from pathlib import Path

from chitank import tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, name_part, number
from chitank.primitives.guard_ring import LOCALI, METAL1, VIALI, bbox_of_shapes_nm, ring_round_nm, ring_rules

POLY = "poly"
POLYCONT = "polycont"

TYPES = {
    # type: (Magic channel type, diffusion, diffusion contact, ring kind)
    "nfet": ("nfet", "ndiff", "ndiffc", "p"),
    "pfet": ("pfet", "pdiff", "pdiffc", "n"),
    "nfet_lvt": ("nfetlvt", "ndiff", "ndiffc", "p"),
    "pfet_lvt": ("pfetlvt", "pdiff", "pdiffc", "n"),
}

BUS_UM = 0.5  # width of the S and D metal1 buses

# (key, drc keyword, rule name, type in the first list, type in the second list)
MOS_RULES = (
    ("poly_width_um", "width", "poly.1a", "allpoly", None),
    ("pfetlvt_length_um", "width", "poly.1b", "pfetlvt", None),
    ("fet_width_um", "edge4way", "diff/tap.2", "*poly", "allfetsstd"),
    ("poly_space_um", "spacing", "poly.2", "allpoly", None),
    ("poly_diff_space_um", "spacing", "poly.4", "allpolynonfet", None),
    ("poly_tap_space_um", "spacing", "poly.5", "allpolynonfet", "*psd"),
    ("ndiff_overhang_um", "overhang", "poly.7", "*ndiff", None),
    ("pdiff_overhang_um", "overhang", "poly.7", "*pdiff", None),
    ("poly_endcap_um", "overhang", "poly.8", "*poly", "allfetsstd"),
    ("licon_gate_um", "spacing", "licon.11", "ndc", "nfet"),
    ("diff_licon_enc_um", "surround", "licon.5a", "ndc/a", None),
    ("diff_licon_enc_dir_um", "surround", "licon.5c", "ndc/a", None),
    ("poly_licon_enc_um", "surround", "licon.8", "pc/a", None),
    ("poly_licon_enc_dir_um", "surround", "licon.8a", "pc/a", None),
    ("pc_diff_space_um", "spacing", "licon.14", "pc", None),
    ("pc_pdiff_space_um", "spacing", "licon.9 + psdm.5a", "pc", None),
    ("li_pc_enc_um", "surround", "li.5", "pc/li", None),
    ("nwell_pdiff_enc_um", "surround", "diff/tap.8", "*pdiff", None),
)


def _nm(x_um):
    return round(x_um * 1000)


@lru_cache(maxsize=None)
def mos_rules(tech_path=None):
    """The transistor's rule values in um (and the ring's), from the kit's
    Magic technology file."""
    out = dict(ring_rules(tech_path))
    out.update(tech.drc_rules(MOS_RULES, tech_path))
    return out


# ------------------------------------------------------------------ the kit's devices

@lru_cache(maxsize=None)
def model_name(channel, tech_path=None):
    """The model that the kit's Magic technology file extracts a channel type
    to: the first device line of the extract section whose type list names it."""
    path = Path(tech_path) if tech_path else tech.magic_tech_path()
    text = path.read_text(errors="replace")
    sec = tech._section(text, r"^extract\s*$")
    for m in re.finditer(r"^\s*device\s+\w+\s+(\S+)\s+(\S+)", sec, re.M):
        if channel in m.group(2).split(","):
            return m.group(1)
    raise tech.KitError(f"no device line for {channel!r} in the extract section of {path}")


def models_fet_path():
    path = (tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "continuous"
            / "models_fet.spice")
    if not path.is_file():
        raise tech.KitError(f"the kit's FET model file is missing: {path}")
    return path


_BIN_KEYS = ("lmin", "lmax", "wmin", "wmax")


@lru_cache(maxsize=None)
def model_bins(model, path=None):
    """The model's bins as (lmin_um, lmax_um, wmin_um, wmax_um), read from the
    kit's FET model file: the model's .subckt, the model that its M line
    calls, and each .model card MODEL.N with its lmin, lmax, wmin and wmax (m)."""
    p = Path(path) if path else models_fet_path()
    text = p.read_text(errors="replace")
    sub = re.search(r"^\.subckt\s+" + re.escape(model) + r"\s.*?^\.ends\b", text, re.M | re.S)
    if not sub:
        raise tech.KitError(f"no .subckt {model} in {p}")
    body = sub.group(0)
    inst = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M)
    if not inst:
        raise tech.KitError(f"the .subckt {model} in {p} has no M line")
    card_re = re.compile(r"^\.model\s+" + re.escape(inst.group(1)) + r"\.\d+\s+\w+\s*\n((?:\+.*\n?)*)", re.M)
    bins = []
    for card in card_re.finditer(body):
        vals = {}
        for key in _BIN_KEYS:
            m = re.search(r"\b" + key + r"\s*=\s*([-+\d.eE]+)", card.group(1))
            if not m:
                raise tech.KitError(f"a .model card of {model} in {p} has no {key}")
            vals[key] = round(float(m.group(1)) * 1e6, 6)
        bins.append(tuple(vals[k] for k in _BIN_KEYS))
    if not bins:
        raise tech.KitError(f"no .model cards {inst.group(1)}.N for {model} in {p}")
    return tuple(bins)


def in_bin(bins, w_um, l_um):
    """Whether some bin holds W and L (closed at both ends, compared in nm)."""
    w, l_ = _nm(w_um), _nm(l_um)
    return any(_nm(l0) <= l_ <= _nm(l1) and _nm(w0) <= w <= _nm(w1) for l0, l1, w0, w1 in bins)


def _count(name, value, least):
    """A count parameter: an int (not a bool) of at least least."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if value < least:
        raise ParameterError(f"{name} = {value} is below {least}")
    return value


# ------------------------------------------------------------------ the transistor

class Mos:
    """sky130 1.8 V transistor of a type of TYPES: w_um per finger, l_um, nf
    fingers, m copies side by side, dummies dummy gates at each end (tied to
    S), in its guard ring (port B).

    l: default the kit's least gate length for the type.
    """

    primitive = "mos"
    keys = ("type", "w", "l", "nf", "m", "dummies")
    defaults = {"l": None, "nf": 1, "m": 1, "dummies": 1}
    ports = ["D", "G", "S", "B"]

    def __init__(self, type, w, l=None, nf=1, m=1, dummies=1):  # noqa: A002 (the kit's word)
        if not isinstance(type, str) or type not in TYPES:
            raise ParameterError(f"type = {type!r}: only {', '.join(TYPES)}")
        self.type = type
        self.w_um = number("w", w)
        self.l_um = self.min_length_um(type) if l is None else number("l", l)
        self.nf = _count("nf", nf, 1)
        self.m = _count("m", m, 1)
        self.dummies = _count("dummies", dummies, 0)
        self.check()

    # ------------------------------------------------------------ names

    @property
    def channel(self):
        return TYPES[self.type][0]

    @property
    def diffusion(self):
        return TYPES[self.type][1]

    @property
    def contact(self):
        return TYPES[self.type][2]

    @property
    def ring_kind(self):
        return TYPES[self.type][3]

    @property
    def model(self):
        return model_name(self.channel)

    @property
    def name(self):
        return (f"{self.primitive}_{self.type}_w{name_part(self.w_um)}_l{name_part(self.l_um)}"
                f"_nf{self.nf}_m{self.m}_d{self.dummies}")

    @property
    def fingers(self):
        """Real gates in the row: nf fingers of each of the m copies."""
        return self.nf * self.m

    @property
    def gates(self):
        return self.fingers + 2 * self.dummies

    # ------------------------------------------------------------ rules

    @staticmethod
    def min_length_um(type):  # noqa: A002
        r = mos_rules()
        if type == "pfet_lvt":
            return max(r["poly_width_um"], r["pfetlvt_length_um"])
        return r["poly_width_um"]

    def check(self):
        r = mos_rules()
        g = _nm(r["grid_um"])
        for key, v in (("w", self.w_um), ("l", self.l_um)):
            if abs(v * 1000 - round(v * 1000)) > 1e-6 or _nm(v) % g:
                raise ParameterError(f"{key} = {v:g} um is off the {g} nm grid")
        l_min = self.min_length_um(self.type)
        rule = "poly.1b" if self.type == "pfet_lvt" else "poly.1a"
        if self.l_um < l_min - 1e-9:
            raise ParameterError(f"l = {self.l_um:g} um is below the gate length rule {l_min:g} um "
                                 f"for {self.type} ({rule})")
        if self.w_um < r["fet_width_um"] - 1e-9:
            raise ParameterError(f"w = {self.w_um:g} um is below the transistor width rule "
                                 f"{r['fet_width_um']:g} um (diff/tap.2)")
        bins = model_bins(self.model)
        if not in_bin(bins, self.w_um, self.l_um):
            lo_l, hi_l = min(b[0] for b in bins), max(b[1] for b in bins)
            lo_w, hi_w = min(b[2] for b in bins), max(b[3] for b in bins)
            raise ParameterError(
                f"w = {self.w_um:g} um per finger, l = {self.l_um:g} um is in no bin of the kit's model "
                f"{self.model} (its bins span l {lo_l:g} to {hi_l:g} um, w {lo_w:g} to {hi_w:g} um): "
                "ngspice would find no model")

    # ------------------------------------------------------------ geometry (nm)

    def _sizes_nm(self):
        """Row geometry: end_ext, sd, the gate pitch and the contact row inset e."""
        r = mos_rules()
        L = _nm(self.l_um)
        c, g2c = _nm(r["licon_um"]), _nm(r["licon_gate_um"])
        ovh = _nm(r["ndiff_overhang_um"] if self.diffusion == "ndiff" else r["pdiff_overhang_um"])
        end_ext = max(g2c + c + _nm(r["diff_licon_enc_um"]), ovh)
        sd = max(c + 2 * g2c, _nm(r["poly_space_um"]),
                 c + _nm(r["li_space_um"]) - L,
                 _nm(r["mcon_um"]) + _nm(r["mcon_space_um"]) - L,
                 _nm(r["mcon_um"]) + 2 * _nm(r["met1_mcon_enc_um"]) + _nm(r["met1_space_um"]) - L)
        return end_ext, sd, L + sd, _nm(r["diff_licon_enc_dir_um"])

    def gate_x_nm(self):
        """Left edge of every gate, left to right (dummies included)."""
        end_ext, _sd, pitch, _e = self._sizes_nm()
        return [end_ext + i * pitch for i in range(self.gates)]

    def row_nm(self):
        """The diffusion row (x0, y0, x1, y1)."""
        end_ext, _sd, _p, _e = self._sizes_nm()
        gx = self.gate_x_nm()
        return (0, 0, gx[-1] + _nm(self.l_um) + end_ext, _nm(self.w_um))

    def columns_nm(self):
        """(net, contact box) of every diffusion column, left to right."""
        r = mos_rules()
        c, g2c = _nm(r["licon_um"]), _nm(r["licon_gate_um"])
        _end, _sd, _p, e = self._sizes_nm()
        W, L = _nm(self.w_um), _nm(self.l_um)
        gx = self.gate_x_nm()
        xs = [gx[0] - g2c - c] + [x + L + g2c for x in gx]
        d = self.dummies
        out = []
        for j, x in enumerate(xs):
            k = j - d
            net = "S" if k < 0 or k > self.fingers or k % 2 == 0 else "D"
            out.append((net, (x, e, x + c, W - e)))
        return out

    def _gate_stack_nm(self):
        """y of the polycont rows: the strap's above the row, the dummies' below."""
        r = mos_rules()
        W = _nm(self.w_um)
        l8 = _nm(r["poly_licon_enc_um"])
        pc_space = _nm(r["pc_pdiff_space_um"] if self.diffusion == "pdiff" else r["pc_diff_space_um"])
        _end, _sd, _p, e = self._sizes_nm()
        off = max(_nm(r["poly_endcap_um"]) + _nm(r["poly_space_um"]) + l8, pc_space,
                  _nm(r["li_pc_enc_um"]) - e + _nm(r["li_space_um"]),
                  _nm(r["poly_diff_space_um"]) + l8)
        c = _nm(r["licon_um"])
        return (W + off, W + off + c), (-off - c, -off)

    def _pad_nm(self):
        """Side of the metal1 pad G: met1.5 round an mcon, and the area met1.6."""
        r = mos_rules()
        g = _nm(r["grid_um"])
        side = max(_nm(r["mcon_um"]) + 2 * _nm(r["met1_mcon_enc_dir_um"]),
                   math.ceil(math.sqrt(r["met1_area_um2"]) * 1000 / g) * g)
        if (side // g) % 2:
            side += g  # an even count of grid steps, so that the mcon centres on the grid
        return side

    def shapes_nm(self):
        """Every shape of the transistor as (Magic layer, box in nm, role), in painting order."""
        r = mos_rules()
        W, L = _nm(self.w_um), _nm(self.l_um)
        c, mc = _nm(r["licon_um"]), _nm(r["mcon_um"])
        l8, l8a = _nm(r["poly_licon_enc_um"]), _nm(r["poly_licon_enc_dir_um"])
        li5 = _nm(r["li_licon_enc_um"])
        m14, m15 = _nm(r["met1_mcon_enc_um"]), _nm(r["met1_mcon_enc_dir_um"])
        m1s = _nm(r["met1_space_um"])
        p8 = _nm(r["poly_endcap_um"])
        bus = _nm(BUS_UM)
        _end, _sd, _p, e = self._sizes_nm()
        rx0, ry0, rx1, ry1 = self.row_nm()
        gx = self.gate_x_nm()
        d, n = self.dummies, self.fingers
        real = gx[d:d + n]
        dummy_left, dummy_right = gx[:d], gx[d + n:]
        (pc_y0, pc_y1), (dpc_y0, dpc_y1) = self._gate_stack_nm()
        strap = (rx0, pc_y0 - l8, rx1, pc_y1 + l8)
        pad = self._pad_nm()
        pad_box = (-pad, (pc_y0 + pc_y1) // 2 - pad // 2, 0, (pc_y0 + pc_y1) // 2 + pad // 2)
        g_mcon = (-pad + (pad - mc) // 2, pc_y0, -(pad - mc) // 2, pc_y1)
        dbus_y0 = max(pc_y1 + m15, pad_box[3])
        cols = self.columns_nm()
        s_cols = [b for net, b in cols if net == "S"]
        d_cols = [b for net, b in cols if net == "D"]
        dbus = (min(b[0] for b in d_cols) - m14, dbus_y0, max(b[2] for b in d_cols) + m14, dbus_y0 + bus)
        dstraps = []
        if dummy_left:
            dstraps.append((rx0, dpc_y0 - l8, dummy_left[-1] + L, dpc_y1 + l8))
        if dummy_right:
            dstraps.append((dummy_right[0], dpc_y0 - l8, rx1, dpc_y1 + l8))
        d_pcs = [(x0 + l8a, dpc_y0, x1 - l8a, dpc_y1) for x0, _y0, x1, _y1 in dstraps]
        sbus_y0 = min(-m1s - bus, dpc_y0 - m15)
        s_x = [b[0] - m14 for b in s_cols] + [b[0] - m14 for b in d_pcs]
        s_x1 = [b[2] + m14 for b in s_cols] + [b[2] + m14 for b in d_pcs]
        sbus = (min(s_x), sbus_y0, max(s_x1), -m1s)
        out = [(self.diffusion, (rx0, ry0, rx1, ry1), "diffusion")]
        out += [(self.channel, (x, 0, x + L, W), "gate") for x in real]
        out += [(self.channel, (x, 0, x + L, W), "dummy gate") for x in dummy_left + dummy_right]
        # poly: the real gates up into the strap and their end caps below; the dummies down
        out += [(POLY, (x, W, x + L, strap[3]), "gate poly") for x in real]
        out += [(POLY, (x, -p8, x + L, 0), "gate poly") for x in real]
        out += [(POLY, strap, "gate strap")]
        out += [(POLY, (x, dpc_y0 - l8, x + L, 0), "dummy poly") for x in dummy_left + dummy_right]
        out += [(POLY, (x, W, x + L, W + p8), "dummy poly") for x in dummy_left + dummy_right]
        out += [(POLY, b, "dummy strap") for b in dstraps]
        # li
        out += [(LOCALI, (b[0], b[1] - li5, b[2], b[3] + li5), f"{net} li") for net, b in cols]
        out += [(LOCALI, (g_mcon[0], pc_y0, rx1, pc_y1), "gate li")]
        out += [(LOCALI, (x0, y0 + l8, x1, y1 - l8), "dummy li") for x0, y0, x1, y1 in dstraps]
        # metal1
        for net, b in cols:
            if net == "S":
                out.append((METAL1, (b[0] - m14, sbus_y0, b[2] + m14, b[3] + m15), "S strip"))
            else:
                out.append((METAL1, (b[0] - m14, b[1] - m15, b[2] + m14, dbus[3]), "D strip"))
        out += [(METAL1, sbus, "S bus"), (METAL1, dbus, "D bus"), (METAL1, pad_box, "G pad")]
        # contacts and mcon
        out += [(self.contact, b, f"{net} contact") for net, b in cols]
        out += [(POLYCONT, (rx0 + l8a, pc_y0, rx1 - l8a, pc_y1), "gate contact")]
        out += [(POLYCONT, b, "dummy contact") for b in d_pcs]
        out += [(VIALI, b, f"{net} mcon") for net, b in cols]
        out += [(VIALI, g_mcon, "gate mcon")]
        out += [(VIALI, b, "dummy mcon") for b in d_pcs]
        return out

    def port_boxes_nm(self):
        """{port: (layer, box)} of D, G and S (B is the ring's)."""
        boxes = {role: b for _l, b, role in self.shapes_nm() if role in ("S bus", "D bus", "G pad")}
        return {"D": (METAL1, boxes["D bus"]), "G": (METAL1, boxes["G pad"]), "S": (METAL1, boxes["S bus"])}

    def bbox_nm(self):
        return bbox_of_shapes_nm(self.shapes_nm())

    def ring(self):
        """The guard ring: diff/tap.3 clear of everything the transistor draws."""
        r = mos_rules()
        cl = _nm(max(r["diff_space_um"], r["poly_tap_space_um"], r["li_space_um"], r["met1_space_um"]))
        return ring_round_nm(self.ring_kind, self.bbox_nm(), cl)

    # ------------------------------------------------------------ Magic

    def paint(self, tcl, index=1):
        """Paint the transistor into a chitank.magic.Tcl; D, G, S are ports
        index, index + 1, index + 2."""
        um = lambda b: tuple(v / 1000.0 for v in b)  # noqa: E731
        for layer, b, _role in self.shapes_nm():
            tcl.box(layer, *um(b))
        for k, (port, (layer, b)) in enumerate(sorted(self.port_boxes_nm().items(),
                                                      key=lambda kv: "DGS".index(kv[0]))):
            tcl.port(port, layer, *um(b), index + k)
        return tcl

    def draw(self):
        """Magic Tcl for the test cell: the transistor in its ring, ports D G S B."""
        t = Tcl(self.name)
        self.ring().paint(t, 4)
        self.paint(t, 1)
        return t

    def schematic(self):
        """SPICE schematic of the cell, written from its parameters, apart from the layout."""
        w, l_ = f"{self.w_um:g}", f"{self.l_um:g}"
        lines = [f"* {self.name}: {self.model}, W {w} um per finger, L {l_} um, "
                 f"{self.nf} finger(s) x {self.m} copy(ies), {self.dummies} dummy gate(s) at each end, "
                 f"in a {self.ring_kind}+ guard ring (B)",
                 "* written by chitank.primitives.mos from the cell's parameters: each finger is a device "
                 "of W, nf=1, and m counts the fingers of all copies",
                 f".subckt {self.name} D G S B",
                 f"XM1 D G S B {self.model} W={w} L={l_} nf=1 m={self.fingers}"]
        if self.dummies:
            odd = self.fingers % 2 == 1
            shorted = 2 * self.dummies - (1 if odd else 0)
            lines.append("* dummies: gate and contacts tied to S" +
                         ("; the one next to the last drain is an off device from D to S" if odd else ""))
            if odd:
                lines.append(f"XMD1 D S S B {self.model} W={w} L={l_} nf=1 m=1")
            if shorted:
                lines.append(f"XMD S S S B {self.model} W={w} L={l_} nf=1 m={shorted}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
