"""sky130 accumulation-mode MOS varactor, the kit's sky130_fd_pr__cap_var_lvt,
drawn from Magic layer types, and a differential pair of them whose wells sit
at VTUNE.

The device: Magic's type varactor (aliases var, varact) is poly over n+ tap
(nsubdiff) in an nwell; the kit's gdsii output style writes it as POLY, TAP,
NSDM in NWELL, without HVTP (with HVTP it would be the cap_var_hvt). The kit's
Magic technology file extracts it (extract section, style ngspice, default
variant; read by command by extraction_line()) as

    device subcircuit sky130_fd_pr__cap_var_lvt varactor *nndiff pwell,space/w error l=l w=w

that is, one subcircuit instance per gate region: its first terminal the
gate (the poly over the tap), its second the n+ tap beside the gate (the
nwell's contact), its third the substrate (the p+ guard ring's net here),
with l the gate's extent across the tap (along x below) and w its extent
along the tap's edge (along y). The model's terminals are c0 (the gate), c1
(the well, through the model's series resistance) and b (the substrate, a
fixed 0.15 fF from each of c0 and c1 in the model).

Layout of one Varactor (nm on the 5 nm grid; x along the row, y along the
gates; origin at the left end of its VTUNE bus's bottom edge):

- the metal1 VTUNE bus, BUS_UM high, y 0 .. bus; the n+ tap row nsubdiff
  directly above it, W high;
- nf gates of type varactor across the row, L wide, at a pitch of L + 2
  licon.10 + licon.1: between two gates, and beyond the outermost ones, one
  column of tap contacts (nsubdiffcont) licon.10 from each gate and licon.7
  inside the row's long edges; the row ends licon.7 past the end columns (at
  least var.4, the tap's overhang of the gate);
- every contact column carries li (li.5 past the contacts), an mcon column
  and a metal1 strip (met1.4 wider, met1.5 past the mcon's upper end) that
  runs down into the VTUNE bus: every tap, and so the nwell, is on VTUNE;
- the gates run up into a poly strap over the whole row, licon.14 above the
  tap (at least poly.5 + licon.8 too), with a polycont row (licon.8a short of
  its ends), an li bar, an mcon row, and the metal1 gate bus G over it,
  BUS_UM high; the strap is widened past the end gates when the row is too
  short for a contact;
- the nwell round the tap row (diff/tap.10) and the poly (varac.5: the
  kit's drc output style grows the poly round a varactor by 150 nm and wants
  nwell under all of it). No p+ diffusion in that well (varac.7).

VaractorPair (primitive "varactor"): the gate-on-P varactor as drawn, the
gate-on-N one mirrored below it (y to -y), so that their VTUNE buses join in
one bus 2 BUS_UM high between the rows, P's gate bus at the top, N's at the
bottom; one nwell over both rows; a p+ guard ring (chitank.primitives.
guard_ring, port VSS) round the well, diff/tap.11 from it, which is the
substrate terminal that Magic gives each device. Ports: P, N, VTUNE (all on
metal1) and VSS (the ring).

Sizes: L below var.1, W below var.2 (the varactor's length and width rules;
SkyWater SKY130 PDK documentation, section "Periphery Rules", table varac),
or off the grid, are refused, with the rule values read by command from the
kit's Magic technology file. Bins: the kit's model file for cap_var_lvt (the
file that the kit's corner library includes for it, read by command by
model_path()) is one .subckt with a charge expression and no .model card, so
it holds no lmin, lmax, wmin or wmax: ngspice takes any W and L, and the rules
alone limit them. model_bins() reads the .model cards of that .subckt the
way chitank.primitives.mos reads the FET's; if a model file gives bins, a
size outside them is refused (tests/test_varactor.py runs it on a made-up
file).

Schematic: each varactor as one instance of W and L with m = nf, gate, the
VTUNE tap and VSS, which netgen compares with Magic's nf instances (only m
multiplies in signoff's LVS).
"""
import re
from functools import lru_cache
from pathlib import Path

from chitank import tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, name_part, number
from chitank.primitives.guard_ring import LOCALI, METAL1, NWELL, VIALI, GuardRing, ring_rules
from chitank.primitives.mos import POLY, POLYCONT, model_name

VARACTOR = "varactor"        # poly over nsubdiff in nwell: extracts as sky130_fd_pr__cap_var_lvt
TAP = "nsubdiff"             # n+ tap, the well's contact and the varactor's second terminal
TAP_CONTACT = "nsubdiffcont"

BUS_UM = 1.0  # height of the metal1 gate buses and of each varactor's half of the VTUNE bus

# (key, drc keyword, rule name, type in the first list, type in the second list)
VAR_RULES = (
    ("var_length_um", "width", "var.1", "var", None),
    ("var_width_um", "extend", "var.2", "var", "*poly"),
    ("tap_var_overhang_um", "overhang", "var.4", "*nsd", "var"),
    ("nsc_var_space_um", "spacing", "licon.10", "nsc", "varactor"),
    ("nsc_um", "width", "licon.1", "nsc/li", None),
    ("nsd_licon_enc_um", "surround", "licon.7", "nsc/a", None),
    ("poly_space_um", "spacing", "poly.2", "allpoly", None),
    ("poly_nsd_space_um", "spacing", "poly.5", "allpolynonfet", "*nsd"),
    ("pc_diff_space_um", "spacing", "licon.14", "pc", None),
    ("poly_licon_enc_um", "surround", "licon.8", "pc/a", None),
    ("poly_licon_enc_dir_um", "surround", "licon.8a", "pc/a", None),
    ("li_pc_enc_um", "surround", "li.5", "pc/li", None),
    ("nwell_nsd_enc_um", "surround", "diff/tap.10", "*nsd", "allnwell"),
    ("psd_nwell_space_um", "spacing", "diff/tap.11", "*psd", "allnwell"),
    ("poly_endcap_um", "overhang", "poly.8", "*poly", "allfetsstd"),
)


def _nm(x_um):
    return round(x_um * 1000)


def _cif_grow_nm(text, style, templayer):
    """The "grow N" of a templayer in a cifoutput style whose scalefactor is
    in nanometers; the value in nm."""
    out = tech._section(text, r"^cifoutput\s*$")
    st = tech._section(out, r"^style\s+" + re.escape(style) + r"\s*$", r"^style\s")
    if not re.search(r"^\s*scalefactor\s+\d+\s+nanometers", st, re.M):
        raise tech.KitError(f"the cifoutput style {style} has no scalefactor in nanometers")
    m = re.search(r"^\s*templayer\s+" + re.escape(templayer) + r"\b(.*?)(?=^\s*(?:templayer|layer)\s)",
                  st, re.M | re.S)
    if not m:
        raise tech.KitError(f"no templayer {templayer} in the cifoutput style {style}")
    g = re.findall(r"^\s*grow\s+(\d+)\s*$", m.group(1), re.M)
    if len(g) != 1:
        raise tech.KitError(f"the templayer {templayer} has {len(g)} grow lines, not one")
    return int(g[0])


@lru_cache(maxsize=None)
def var_rules(tech_path=None):
    """The varactor's rule values in um (and the ring's), from the kit's Magic
    technology file: its drc section, and for varac.5 the drc output style's
    templayer var_poly_no_nwell (the poly round a varactor grown by the
    enclosure, less the nwell), which the drc section's varac.5 rule names."""
    path = Path(tech_path) if tech_path else tech.magic_tech_path()
    text = path.read_text(errors="replace")
    out = dict(ring_rules(tech_path))
    out.update(tech.drc_rules(VAR_RULES, tech_path))
    drc = tech._section(text, r"^drc\s*$")
    if not re.search(r"cifmaxwidth\s+var_poly_no_nwell\b[^\"]*\"[^\"]*\(varac\.5\)\"",
                     drc.replace("\\\n", " ")):
        raise tech.KitError("no rule varac.5 on the templayer var_poly_no_nwell in the drc section")
    out["nwell_var_poly_enc_um"] = _cif_grow_nm(text, "drc", "var_poly_no_nwell") / 1000.0
    return out


# ------------------------------------------------------------------ the kit's device

def model():
    """The device that the kit's Magic technology file extracts the type varactor to."""
    return model_name(VARACTOR)


@lru_cache(maxsize=None)
def extraction_line(tech_path=None):
    """(device class, name, terminal types, substrate types, parameters) of the
    first device line of the extract section that names the type varactor."""
    path = Path(tech_path) if tech_path else tech.magic_tech_path()
    sec = tech._section(path.read_text(errors="replace"), r"^extract\s*$").replace("\\\n", " ")
    for line in sec.splitlines():
        t = line.split()
        if len(t) >= 6 and t[0] == "device" and VARACTOR in t[3].split(","):
            return t[1], t[2], t[4], t[5], tuple(x for x in t[6:] if "=" in x)
    raise tech.KitError(f"no device line for {VARACTOR!r} in the extract section of {path}")


def model_path(model_name_=None):
    """The kit's model file of the varactor: the file that the kit's corner
    library (libs.tech/combined/corners/all.spice) includes for it."""
    name = model_name_ or model()
    lib = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "corners" / "all.spice"
    if not lib.is_file():
        raise tech.KitError(f"the kit's corner library is missing: {lib}")
    for m in re.finditer(r'^\.include\s+"?([^"\s]+)"?', lib.read_text(errors="replace"), re.M):
        if Path(m.group(1)).name == f"{name}.model.spice":
            p = (lib.parent / m.group(1)).resolve()
            if not p.is_file():
                raise tech.KitError(f"the kit's model file {p} (included by {lib}) is missing")
            return p
    raise tech.KitError(f"the kit's corner library {lib} includes no model file for {name}")


_BIN_KEYS = ("lmin", "lmax", "wmin", "wmax")


@lru_cache(maxsize=None)
def model_bins(model_name_, path):
    """The model's bins as (lmin_um, lmax_um, wmin_um, wmax_um): each .model
    card inside the model's .subckt with its lmin, lmax, wmin and wmax (m).
    An empty tuple when the .subckt holds no .model card (the kit's
    cap_var_lvt: one charge expression for any W and L)."""
    p = Path(path)
    text = p.read_text(errors="replace")
    sub = re.search(r"^\.subckt\s+" + re.escape(model_name_) + r"\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not sub:
        raise tech.KitError(f"no .subckt {model_name_} in {p}")
    bins = []
    for card in re.finditer(r"^\.model\s+\S+\s+\w+\s*\n((?:\+.*\n?)*)", sub.group(0), re.M | re.I):
        vals = {}
        for key in _BIN_KEYS:
            m = re.search(r"\b" + key + r"\s*=\s*([-+\d.eE]+)", card.group(1))
            if not m:
                raise tech.KitError(f"a .model card of {model_name_} in {p} has no {key}")
            vals[key] = round(float(m.group(1)) * 1e6, 6)
        bins.append(tuple(vals[k] for k in _BIN_KEYS))
    return tuple(bins)


def in_bin(bins, w_um, l_um):
    """Whether some bin holds W and L (closed at both ends, compared in nm)."""
    w, l_ = _nm(w_um), _nm(l_um)
    return any(_nm(l0) <= l_ <= _nm(l1) and _nm(w0) <= w <= _nm(w1) for l0, l1, w0, w1 in bins)


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if value < least:
        raise ParameterError(f"{name} = {value} is below {least}")
    return value


# ------------------------------------------------------------------ one varactor

class Varactor:
    """One cap_var_lvt of nf gates, each w_um along the gate (y) by l_um across
    it (x), its taps and well on the VTUNE bus, its gates on the gate bus G."""

    primitive = "varactor_one"
    keys = ("w", "l", "nf")
    defaults = {}
    ports = ["G", "VTUNE"]

    def __init__(self, w, l, nf):
        self.w_um = number("w", w)
        self.l_um = number("l", l)
        self.nf = _count("nf", nf, 1)
        self.check()

    @property
    def model(self):
        return model()

    @property
    def name(self):
        return f"{self.primitive}_w{name_part(self.w_um)}_l{name_part(self.l_um)}_nf{self.nf}"

    def check(self):
        r = var_rules()
        g = _nm(r["grid_um"])
        for key, v in (("w", self.w_um), ("l", self.l_um)):
            if abs(v * 1000 - round(v * 1000)) > 1e-6 or _nm(v) % g:
                raise ParameterError(f"{key} = {v:g} um is off the {g} nm grid")
        if self.l_um < r["var_length_um"] - 1e-9:
            raise ParameterError(f"l = {self.l_um:g} um is below the varactor length rule "
                                 f"{r['var_length_um']:g} um (var.1)")
        if self.w_um < r["var_width_um"] - 1e-9:
            raise ParameterError(f"w = {self.w_um:g} um is below the varactor width rule "
                                 f"{r['var_width_um']:g} um (var.2)")
        bins = model_bins(self.model, str(model_path(self.model)))
        if bins and not in_bin(bins, self.w_um, self.l_um):
            lo_l, hi_l = min(b[0] for b in bins), max(b[1] for b in bins)
            lo_w, hi_w = min(b[2] for b in bins), max(b[3] for b in bins)
            raise ParameterError(
                f"w = {self.w_um:g} um, l = {self.l_um:g} um is in no bin of the kit's model {self.model} "
                f"(its bins span l {lo_l:g} to {hi_l:g} um, w {lo_w:g} to {hi_w:g} um)")

    # ------------------------------------------------------------ geometry (nm)

    def _sizes_nm(self):
        """(end_ext, pitch, e): the row's extent past the outermost gates, the
        gate pitch, and the contacts' inset from the row's long edges."""
        r = var_rules()
        L = _nm(self.l_um)
        c, s10, e7 = _nm(r["nsc_um"]), _nm(r["nsc_var_space_um"]), _nm(r["nsd_licon_enc_um"])
        sd = max(c + 2 * s10, _nm(r["poly_space_um"]),
                 c + _nm(r["li_space_um"]),
                 _nm(r["mcon_um"]) + _nm(r["mcon_space_um"]),
                 _nm(r["mcon_um"]) + 2 * _nm(r["met1_mcon_enc_um"]) + _nm(r["met1_space_um"]))
        end_ext = max(s10 + c + e7, _nm(r["tap_var_overhang_um"]))
        return end_ext, L + sd, e7

    def row_nm(self):
        """The tap row (x0, y0, x1, y1): BUS_UM above the origin."""
        end_ext, pitch, _e = self._sizes_nm()
        bus = _nm(BUS_UM)
        x1 = 2 * end_ext + (self.nf - 1) * pitch + _nm(self.l_um)
        return (0, bus, x1, bus + _nm(self.w_um))

    def gate_x_nm(self):
        end_ext, pitch, _e = self._sizes_nm()
        return [end_ext + i * pitch for i in range(self.nf)]

    def columns_nm(self):
        """The contact column boxes, left to right (nf + 1 of them)."""
        r = var_rules()
        c, s10 = _nm(r["nsc_um"]), _nm(r["nsc_var_space_um"])
        _end, _p, e = self._sizes_nm()
        _x0, y0, _x1, y1 = self.row_nm()
        L = _nm(self.l_um)
        gx = self.gate_x_nm()
        xs = [gx[0] - s10 - c] + [x + L + s10 for x in gx]
        return [(x, y0 + e, x + c, y1 - e) for x in xs]

    def _strap_nm(self):
        """(poly strap box, polycont box)."""
        r = var_rules()
        g = _nm(r["grid_um"])
        c = _nm(r["nsc_um"])
        l8, l8a = _nm(r["poly_licon_enc_um"]), _nm(r["poly_licon_enc_dir_um"])
        li5 = _nm(r["li_pc_enc_um"])
        m14 = _nm(r["met1_mcon_enc_um"])
        _end, _p, e = self._sizes_nm()
        _x0, _y0, _x1, row_y1 = self.row_nm()
        # the columns' li tops (li.5 past the contacts) and metal1 tops (met1.5 past the mcon)
        li_top = row_y1 - e + li5
        m1_top = row_y1 - e + _nm(r["met1_mcon_enc_dir_um"])
        off = max(_nm(r["pc_diff_space_um"]),
                  _nm(r["poly_nsd_space_um"]) + l8,
                  li_top + _nm(r["li_space_um"]) - row_y1,
                  m1_top + _nm(r["met1_space_um"]) + m14 - row_y1)
        pc_y0 = row_y1 + off
        gx = self.gate_x_nm()
        sx0, sx1 = gx[0], gx[-1] + _nm(self.l_um)
        short = c + 2 * l8a - (sx1 - sx0)
        if short > 0:
            grow = -(-short // (2 * g)) * g  # each end, rounded up to the grid
            sx0, sx1 = sx0 - grow, sx1 + grow
        strap = (sx0, pc_y0 - l8, sx1, pc_y0 + c + l8)
        pc = (sx0 + l8a, pc_y0, sx1 - l8a, pc_y0 + c)
        return strap, pc

    def shapes_nm(self):
        """Every shape of the varactor as (Magic layer, box in nm, role), in
        painting order (no nwell: the owner draws the well round it)."""
        r = var_rules()
        W, L = _nm(self.w_um), _nm(self.l_um)
        li5 = _nm(r["li_licon_enc_um"])
        li5pc = _nm(r["li_pc_enc_um"])
        m14, m15 = _nm(r["met1_mcon_enc_um"]), _nm(r["met1_mcon_enc_dir_um"])
        bus = _nm(BUS_UM)
        cap = _nm(r["poly_endcap_um"])
        rx0, ry0, rx1, ry1 = self.row_nm()
        cols = self.columns_nm()
        strap, pc = self._strap_nm()
        li_bar = (pc[0] - li5pc, pc[1], pc[2] + li5pc, pc[3])
        gbus = (pc[0] - m15, pc[1] - m14, pc[2] + m15, pc[1] - m14 + max(bus, pc[3] - pc[1] + 2 * m14))
        vbus = (min(cols[0][0] - m14, rx0), 0, max(cols[-1][2] + m14, rx1), bus)
        out = [(TAP, (rx0, ry0, rx1, ry1), "tap row")]
        out += [(VARACTOR, (x, ry0, x + L, ry0 + W), "gate") for x in self.gate_x_nm()]
        out += [(POLY, (x, ry1, x + L, strap[3]), "gate poly") for x in self.gate_x_nm()]
        out += [(POLY, (x, ry0 - cap, x + L, ry0), "gate end cap") for x in self.gate_x_nm()]
        out += [(POLY, strap, "gate strap")]
        out += [(LOCALI, (b[0], b[1] - li5, b[2], b[3] + li5), "VTUNE li") for b in cols]
        out += [(LOCALI, li_bar, "gate li")]
        out += [(METAL1, (b[0] - m14, 0, b[2] + m14, b[3] + m15), "VTUNE strip") for b in cols]
        out += [(METAL1, vbus, "VTUNE bus"), (METAL1, gbus, "gate bus")]
        out += [(TAP_CONTACT, b, "tap contact") for b in cols]
        out += [(POLYCONT, pc, "gate contact")]
        out += [(VIALI, b, "VTUNE mcon") for b in cols]
        out += [(VIALI, pc, "gate mcon")]
        return out

    def nwell_nm(self):
        """The least well box round this varactor: diff/tap.10 round the tap
        row, varac.5 round the poly."""
        r = var_rules()
        et, ep = _nm(r["nwell_nsd_enc_um"]), _nm(r["nwell_var_poly_enc_um"])
        boxes = []
        for layer, b, _role in self.shapes_nm():
            e = et if layer == TAP else ep if layer in (POLY, VARACTOR) else None
            if e is not None:
                boxes.append((b[0] - e, b[1] - e, b[2] + e, b[3] + e))
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def port_boxes_nm(self):
        boxes = {role: b for _l, b, role in self.shapes_nm() if role in ("VTUNE bus", "gate bus")}
        return {"G": (METAL1, boxes["gate bus"]), "VTUNE": (METAL1, boxes["VTUNE bus"])}

    def draw(self):
        """Magic Tcl for one varactor in its well and a p+ ring (VSS), ports G VTUNE VSS."""
        return VaractorPair.tcl(self.name, VaractorPair.layout_of([(self, 1, "G")]), ["G", "VTUNE"])

    def schematic(self):
        return (f"* {self.name}: {self.model} W {self.w_um:g} um, L {self.l_um:g} um, {self.nf} gate(s), "
                "in an nwell on VTUNE, in a p+ ring (VSS)\n"
                "* written by chitank.primitives.varactor from the cell's parameters\n"
                f".subckt {self.name} G VTUNE VSS\n"
                f"XC1 G VTUNE VSS {self.model} w={self.w_um:g} l={self.l_um:g} m={self.nf}\n"
                ".ends\n")


# ------------------------------------------------------------------ the pair

def _mirror(box):
    return (box[0], -box[3], box[2], -box[1])


class VaractorPair:
    """Two Varactor(w, l, nf): gates on P and N, both wells (the nwell and its
    taps) on VTUNE, in one p+ ring (VSS)."""

    primitive = "varactor"
    keys = ("w", "l", "nf")
    defaults = {}
    ports = ["P", "N", "VTUNE", "VSS"]

    def __init__(self, w, l, nf):
        self.one = Varactor(w, l, nf)
        self.w_um, self.l_um, self.nf = self.one.w_um, self.one.l_um, self.one.nf

    @property
    def model(self):
        return self.one.model

    @property
    def name(self):
        return f"{self.primitive}_w{name_part(self.w_um)}_l{name_part(self.l_um)}_nf{self.nf}"

    @staticmethod
    def _placed(var, sign):
        """The varactor's shapes, as drawn (sign 1) or mirrored below y = 0 (sign -1)."""
        f = (lambda b: b) if sign > 0 else _mirror
        return ([(lay, f(b), role) for lay, b, role in var.shapes_nm()], f(var.nwell_nm()),
                {p: (lay, f(b)) for p, (lay, b) in var.port_boxes_nm().items()})

    def layout_nm(self):
        """{"shapes": [(layer, box, role)], "nwell": box, "ring": GuardRing,
        "ports": {port: (layer, box)}} of the pair, in nm."""
        return self.layout_of([(self.one, 1, "P"), (self.one, -1, "N")])

    @staticmethod
    def layout_of(parts):
        """The layout of varactors given as (Varactor, 1 as drawn or -1
        mirrored below y = 0, the gate's port): their shapes, one nwell over
        them all, the ring round it, the ports (the VTUNE buses as one box)."""
        r = var_rules()
        shapes, wells, ports = [], [], {}
        for var, sign, gate_port in parts:
            s, well, pb = VaractorPair._placed(var, sign)
            shapes += [(lay, b, f"{gate_port} {role}") for lay, b, role in s]
            wells.append(well)
            ports[gate_port] = pb["G"]
            vt = pb["VTUNE"]
            if "VTUNE" in ports:
                a = ports["VTUNE"][1]
                vt = (METAL1, (min(a[0], vt[1][0]), min(a[1], vt[1][1]), max(a[2], vt[1][2]), max(a[3], vt[1][3])))
            ports["VTUNE"] = vt
        nwell = (min(b[0] for b in wells), min(b[1] for b in wells),
                 max(b[2] for b in wells), max(b[3] for b in wells))
        boxes = [b for _l, b, _r in shapes] + [nwell]
        x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
        x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
        cl = _nm(max(r["psd_nwell_space_um"], r["diff_space_um"], r["li_space_um"], r["met1_space_um"],
                     r["poly_nsd_space_um"]))
        ring = GuardRing("p", (x1 - x0 + 2 * cl) / 1000.0, (y1 - y0 + 2 * cl) / 1000.0, port="VSS",
                         x0=(x0 - cl) / 1000.0, y0=(y0 - cl) / 1000.0)
        return {"shapes": shapes, "nwell": nwell, "ring": ring, "ports": ports}

    @staticmethod
    def tcl(name, lay, order):
        """Magic Tcl of a layout_of() layout, ports in order, then VSS (the ring)."""
        um = lambda b: tuple(v / 1000.0 for v in b)  # noqa: E731
        t = Tcl(name)
        t.box(NWELL, *um(lay["nwell"]))
        for layer, b, _role in lay["shapes"]:
            t.box(layer, *um(b))
        for k, port in enumerate(order, 1):
            layer, b = lay["ports"][port]
            t.port(port, layer, *um(b), k)
        lay["ring"].paint(t, len(order) + 1)
        return t

    def draw(self):
        """Magic Tcl for the pair, ports P N VTUNE VSS."""
        return self.tcl(self.name, self.layout_nm(), ["P", "N", "VTUNE"])

    def schematic(self):
        """SPICE schematic of the cell, written from its parameters, apart from the layout."""
        w, l_ = f"{self.w_um:g}", f"{self.l_um:g}"
        return (f"* {self.name}: two {self.model}, each W {w} um, L {l_} um, {self.nf} gates; gates on P "
                "and N, both wells (nwell and n+ taps) on VTUNE, substrate on the p+ ring VSS\n"
                "* written by chitank.primitives.varactor from the cell's parameters; terminals as the kit's "
                "Magic technology file extracts them: gate, tap, substrate\n"
                f".subckt {self.name} P N VTUNE VSS\n"
                f"XCP P VTUNE VSS {self.model} w={w} l={l_} m={self.nf}\n"
                f"XCN N VTUNE VSS {self.model} w={w} l={l_} m={self.nf}\n"
                ".ends\n")
