"""The VCO's bias (vco_bias) and tail mirror (vco_tail), sized from their xschem schematics."""
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from chitank import tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError
from chitank.primitives.bias_devices import BiasDevices
from chitank.primitives.guard_ring import METAL1
from chitank.primitives.mirror import Mirror
from chitank.primitives.mos import TYPES, Mos, model_name
from chitank.primitives.pnp import METAL2, VIA1, model_sizes_um, pnp_rules
from chitank.primitives.res_xhigh_po import kit_widths_um
from chitank.schematic import Schematic, SchematicError

METAL3 = "metal3"
VIA2 = "via2"

# (key, drc keyword, rule name, type in the first list, type in the second list)
ROUTE_RULES = (
    ("via2_um", "width", "via2.1a + 2 * via2.4", "v2/m2", None),
    ("via2_m2_enc_um", "surround", "via2.4a - via2.4", "v2/m2", None),
    ("via2_m3_enc_um", "surround", "met3.4", "v2/m3", None),
    ("met3_width_um", "width", "met3.1", "allm3", None),
    ("met3_space_um", "spacing", "met3.2", "allm3", None),
    ("met3_area_um2", "area", "met3.6", "allm3", None),
)

# the bias's parts: the schematic's transistors, the sink mirror and the bias devices
PFETS = ("MP1", "MP2", "MP3", "MP4", "MP5", "MA3", "MA4", "MPU")
NFETS = ("MA1", "MA2", "MA5", "MA6", "MNA", "MN5", "MS1", "MS2", "MS3", "MSX", "MN4C")
TOP_ROW = ("MA3", "MA4", "MP1", "MP2", "MP3", "MP4", "MN5", "MP5", "MS3", "MNA", "MS2", "MPU", "MS1")
BOTTOM_ROW = ("MA1", "MA2", "devices", "MA5", "MA6", "sink", "MN4C", "MSX")

# the nets of designs/vco/vco_bias.sch as (part, port); a Mos or mirror's B is its
# ring, and the sink's S plate is joined to its ring inside the part
NETS = {
    "VDDB": [("MP1", "S"), ("MP1", "B"), ("MP2", "S"), ("MP2", "B"), ("MP3", "S"), ("MP3", "B"),
             ("MP4", "S"), ("MP4", "B"), ("MP5", "S"), ("MP5", "B"), ("MA3", "S"), ("MA3", "B"),
             ("MA4", "S"), ("MA4", "B"), ("MPU", "S"), ("MPU", "B"), ("devices", "RA1")],
    "ISINK": [("MSX", "D"), ("MN4C", "D")],
    "VSS": [("MA1", "B"), ("MA2", "B"), ("MA5", "S"), ("MA5", "B"), ("MA6", "S"), ("MA6", "B"),
            ("MNA", "S"), ("MNA", "B"), ("MN5", "S"), ("MN5", "B"), ("MS1", "S"), ("MS1", "B"),
            ("MS2", "S"), ("MS2", "B"), ("MS3", "S"), ("MS3", "B"), ("MSX", "S"), ("MSX", "B"),
            ("MN4C", "B"), ("MPU", "G"), ("sink", "B"), ("devices", "C"), ("devices", "B")],
    "G": [("MP1", "G"), ("MP2", "G"), ("MP3", "G"), ("MP4", "G"), ("MP5", "G"), ("MA4", "D"),
          ("MA2", "D"), ("MS1", "D")],
    "P": [("MA3", "D"), ("MA3", "G"), ("MA4", "G"), ("MA1", "D")],
    "E1": [("MP1", "D"), ("MA2", "G"), ("devices", "E1")],
    "X": [("MP2", "D"), ("MA1", "G"), ("devices", "RB1")],
    "D": [("MP3", "D"), ("sink", "IN")],
    "VB": [("MP4", "D"), ("MN5", "D"), ("MN5", "G"), ("MA6", "G"), ("MN4C", "G")],
    "SD": [("MP5", "D"), ("MS2", "G"), ("MS3", "D")],
    "S": [("MA1", "S"), ("MA2", "S"), ("MA5", "D"), ("MA6", "D")],
    "NA": [("devices", "RA2"), ("MA5", "G"), ("MNA", "D"), ("MNA", "G"), ("MS3", "G")],
    "SU": [("MPU", "D"), ("MS1", "G"), ("MS2", "D"), ("MSX", "G")],
    "N4": [("sink", "OUT"), ("MN4C", "S")],
    "E8": [("devices", "RB2"), ("devices", "E8")],
}
# channel tracks, bottom to top: the bottom row's nets low, the top row's high
TRACKS = ("E8", "N4", "ISINK", "S", "X", "E1", "P", "VSS", "SU", "NA", "VB", "G", "D", "SD", "VDDB")

# moves of the top row tried, in metal3 pitches
ROW_STEPS = 20


def _nm(x_um):
    return round(x_um * 1000)


def _um(box_nm):
    return tuple(v / 1000.0 for v in box_nm)


def _shift(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


@lru_cache(maxsize=None)
def route_rules(tech_path=None):
    """The routing's rule values in um, with the rings' and the pnp's (via1, metal2)."""
    out = dict(pnp_rules(tech_path))
    out.update(tech.drc_rules(ROUTE_RULES, tech_path))
    return out


# ------------------------------------------------------------------ sizes from the schematic

def _short(kit_name):
    """A kit device name as xschem's model attribute gives it (no library prefix)."""
    return kit_name.split("__", 1)[-1]


def mos_size(sch, name):
    """(Mos type, w_um, l_um, fingers) of a transistor of the schematic."""
    model = sch.value(name, "model")
    types = [t for t, (channel, *_rest) in TYPES.items() if _short(model_name(channel)) == model]
    if not types:
        raise ParameterError(f"{sch.path}: {name} model={model} is none of chitank's MOS types")
    if sch.count(name, "nf") != 1:
        raise ParameterError(f"{sch.path}: {name} nf={sch.value(name, 'nf')}: every finger is drawn as a "
                             "device of W, so nf must be 1 and mult the fingers")
    return types[0], sch.number(name, "W"), sch.number(name, "L"), sch.count(name, "mult")


def mos_of(sch, name, ring_kind):
    kind, w_um, l_um, fingers = mos_size(sch, name)
    if fingers % 2:
        raise ParameterError(f"{sch.path}: {name} mult={fingers} is odd: the row's last dummy would be an "
                             "off transistor from D to S that the schematic lacks")
    mos = Mos(kind, w_um, l_um, nf=fingers)
    if mos.ring_kind != ring_kind:
        raise ParameterError(f"{sch.path}: {name} is a {kind}, where the layout's wiring holds a "
                             f"transistor in a {ring_kind} ring")
    return mos


def mirror_of(sch, diode, output, ring_kind):
    """The Mirror of a diode and an output transistor alike but for mult."""
    diode_size, output_size = mos_size(sch, diode), mos_size(sch, output)
    kind, w_um, l_um, fingers = diode_size
    if diode_size[:3] != output_size[:3]:
        raise ParameterError(f"{sch.path}: {diode} ({kind} W={w_um:g} L={l_um:g}) and {output} "
                             f"({output_size[0]} W={output_size[1]:g} L={output_size[2]:g}) differ: "
                             "a mirror's units are alike")
    if output_size[3] % fingers:
        raise ParameterError(f"{sch.path}: {output} mult={output_size[3]} over {diode} mult={fingers} "
                             "is no whole ratio")
    try:
        mirror = Mirror(kind, output_size[3] // fingers, w_um, l_um, nf=fingers)
    except ParameterError as e:
        raise ParameterError(f"{sch.path}: {diode} and {output}: {e}") from None
    if mirror.ring_kind != ring_kind:
        raise ParameterError(f"{sch.path}: {diode} and {output} are {kind}, where the layout's wiring "
                             f"holds a mirror in a {ring_kind} ring")
    return mirror


def _single(sch, name):
    for key in ("mult", "m"):
        if key in sch.device(name).attributes and sch.count(name, key) != 1:
            raise ParameterError(f"{sch.path}: {name} {key}={sch.value(name, key)}: one device is drawn")


def resistor_size(sch, first, second):
    """(w_um, l_um) of a resistor drawn as two equal segments."""
    sizes = []
    for name in (first, second):
        model = sch.value(name, "model")
        widths = [w for w, kit in kit_widths_um().items() if _short(kit) == model]
        if not widths:
            raise ParameterError(f"{sch.path}: {name} model={model} is no res_xhigh_po width of the kit")
        _single(sch, name)
        sizes.append((widths[0], sch.number(name, "L")))
    if sizes[0] != sizes[1]:
        raise ParameterError(f"{sch.path}: {first} and {second} differ ({sizes[0]} against {sizes[1]}): "
                             "the two segments of a resistor are alike")
    return sizes[0]


def pnp_size(sch, name):
    """((w_um, l_um), m) of a pnp of the schematic."""
    model = sch.value(name, "model")
    sizes = [wl for wl, kit in model_sizes_um().items() if _short(kit) == model]
    if not sizes:
        raise ParameterError(f"{sch.path}: {name} model={model} is no pnp emitter size of the kit")
    return sizes[0], sch.count(name, "m")


def bias_devices_of(sch):
    ra_w, ra_l = resistor_size(sch, "RA1", "RA2")
    rb_w, rb_l = resistor_size(sch, "RB1", "RB2")
    (q1_size, q1_m), (q8_size, q8_m) = pnp_size(sch, "Q1"), pnp_size(sch, "Q8")
    if q1_size != q8_size or q1_m != 1:
        raise ParameterError(f"{sch.path}: Q1 must be one device of Q8's emitter size")
    return BiasDevices(ra_w, ra_l, rb_w, rb_l, *q8_size, segments=2, count=q8_m)


def _read(path):
    if not isinstance(path, (str, Path)):
        raise ParameterError(f"schematic = {path!r} is not a path")
    return Schematic(path)


# ------------------------------------------------------------------ parts

@dataclass
class Part:
    """A drawn device: shapes (layer, box) in painting order and pins {port: (layer, box)}, nm."""
    shapes: list
    pins: dict

    def bbox(self):
        boxes = [b for _l, b in self.shapes] + [b for _l, b in self.pins.values()]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def moved(self, dx, dy):
        return Part([(layer, _shift(b, dx, dy)) for layer, b in self.shapes],
                    {p: (layer, _shift(b, dx, dy)) for p, (layer, b) in self.pins.items()})


def ring_shapes(ring):
    return [(layer, tuple(_nm(v) for v in b)) for layer, *b in ring.boxes()]


def ring_side(ring, side):
    """The metal1 of a ring's bottom or top side, its corners left out."""
    ox0, oy0, ox1, oy1 = (_nm(v) for v in ring.outer_box_um())
    w = _nm(ring.w_um)
    y0 = oy0 if side == "bottom" else oy1 - w
    return METAL1, (ox0 + w, y0, ox1 - w, y0 + w)


def plate_ties(mirror):
    """The S plate run out in metal2 over the ring's left and right sides, a via1
    on each: the sources and the body are one net."""
    r = route_rules()
    ring = mirror.ring()
    ox0, _oy0, ox1, _oy1 = (_nm(v) for v in ring.outer_box_um())
    w, v1 = _nm(ring.w_um), _nm(r["via1_um"])
    e1 = max(_nm(r["met1_via1_enc_dir_um"]), _nm(r["met2_via1_enc_dir_um"]))
    _layer, (px0, py0, px1, py1) = mirror.port_boxes_nm()["S"]
    shapes = [(METAL2, (ox0, py0, px0, py1)), (METAL2, (px1, py0, ox1, py1))]
    for x in (ox0, ox1 - w):
        xc = x + w // 2
        shapes.append((VIA1, (xc - v1 // 2, py0 + e1, xc + v1 // 2, py1 - e1)))
    return shapes


def mos_part(mos, side):
    ring = mos.ring()
    pins = dict(mos.port_boxes_nm())
    pins["B"] = ring_side(ring, side)
    return Part(ring_shapes(ring) + [(layer, b) for layer, b, _r in mos.shapes_nm()], pins)


def mirror_part(mirror, side="top"):
    ring = mirror.ring()
    pins = dict(mirror.port_boxes_nm())
    pins["B"] = ring_side(ring, side)
    shapes = ring_shapes(ring) + [(layer, b) for layer, b, _r in mirror.shapes_nm()]
    return Part(shapes + plate_ties(mirror), pins)


def devices_part(devices, side):
    layout = devices.layout_nm()
    pins = dict(layout["ports"])
    pins["C"] = ring_side(layout["group_ring"], side)
    shapes = (ring_shapes(layout["res_ring"]) + [(layer, b) for layer, b, _r in layout["shapes"]]
              + ring_shapes(layout["group_ring"]))
    return Part(shapes, pins)


# ------------------------------------------------------------------ channel routing

class NoRoom(ParameterError):
    """A metal3 line that finds no free x within its pin."""


@dataclass
class Stack:
    """A pin's vias up to metal3 and its metal3 line to the net's track (nm)."""
    net: str
    layer: str
    x_min_nm: int
    x_max_nm: int
    y_nm: int
    pads_along_y: bool
    line_y0_nm: int
    line_y1_nm: int
    x_nm: int = 0


class Channel:
    """Horizontal metal2 tracks, one a net, between two rows of parts; each pin
    reaches its track by a metal3 line straight up or down, over the parts."""

    def __init__(self, nets, y0_nm):
        r = route_rules()
        self.grid_nm = _nm(r["grid_um"])
        self.via1_nm, self.via2_nm = _nm(r["via1_um"]), _nm(r["via2_um"])
        self.via1_enc_nm = max(_nm(r["met1_via1_enc_dir_um"]), _nm(r["met2_via1_enc_dir_um"]))
        self.via2_enc_nm = _nm(r["via2_m2_enc_um"])
        self.line_width_nm = max(_nm(r["met3_width_um"]), self.via2_nm + 2 * _nm(r["via2_m3_enc_um"]))
        self.line_space_nm = _nm(r["met3_space_um"])
        self.line_pitch_nm = self.line_width_nm + self.line_space_nm
        self.line_length_nm = self._snap(round(r["met3_area_um2"] * 1e6) // self.line_width_nm + 1, up=True)
        self.track_width_nm = self.via2_nm + 2 * self.via2_enc_nm
        self.track_pitch_nm = self.track_width_nm + _nm(r["met2_space_um"])
        self.margin_nm = _nm(r["met2_wide_space_um"])
        self.nets = list(nets)
        self.y0_nm = y0_nm
        self.height_nm = 2 * self.margin_nm + len(self.nets) * self.track_pitch_nm - _nm(r["met2_space_um"])

    def _snap(self, v_nm, up=False):
        g = self.grid_nm
        return -(-v_nm // g) * g if up else v_nm // g * g

    def track_y_nm(self, net):
        return self.y0_nm + self.margin_nm + self.track_width_nm // 2 + self.nets.index(net) * self.track_pitch_nm

    def stack(self, net, layer, box, up):
        """The stack on a pin of metal1 or metal2, its line up (from the bottom
        row) or down to the track. The pads grow along the pin's longer side; a
        pin narrower than its via takes the via in its middle."""
        x0, y0, x1, y1 = box
        along_y = (y1 - y0) >= (x1 - x0)
        via, enclosure = (self.via1_nm, self.via1_enc_nm) if layer == METAL1 else (self.via2_nm, self.via2_enc_nm)
        half = via // 2 + (0 if along_y else enclosure)
        x_min, x_max = self._snap(x0 + half, up=True), self._snap(x1 - half)
        if x_min > x_max:
            x_min = x_max = self._snap((x0 + x1) // 2)
        y = self._snap((y0 + y1) // 2)
        track, half_line = self.track_y_nm(net), self.line_width_nm // 2
        line = [y - half_line, track + half_line] if up else [track - half_line, y + half_line]
        short = self.line_length_nm - (line[1] - line[0])
        if short > 0:
            line[0 if up else 1] += -short if up else short
        return Stack(net, layer, x_min, x_max, y, along_y, *line)

    def place(self, stacks):
        """Gives every stack an x at which its line clears the others', the
        narrowest pins first."""
        pitch, space = self.line_pitch_nm, self.line_space_nm
        placed = []
        for s in sorted(stacks, key=lambda s: (s.x_max_nm - s.x_min_nm, s.x_min_nm)):
            near = [p.x_nm for p in placed
                    if p.line_y0_nm < s.line_y1_nm + space and s.line_y0_nm < p.line_y1_nm + space]
            want = self._snap((s.x_min_nm + s.x_max_nm) // 2)
            tries = ([want, s.x_min_nm, s.x_max_nm] + [self._snap(x + pitch, up=True) for x in near]
                     + [self._snap(x - pitch) for x in near])
            free = [x for x in tries
                    if s.x_min_nm <= x <= s.x_max_nm and all(abs(x - n) >= pitch for n in near)]
            if not free:
                raise NoRoom(f"no room for the metal3 line of {s.net} at y = {s.y_nm / 1000:g} um")
            s.x_nm = min(free, key=lambda x: (abs(x - want), x))
            placed.append(s)
        return placed

    def shapes(self, stacks):
        """Every shape of the stacks, lines and tracks, in painting order, and {net: track box}."""
        metal1, metal2, metal3, vias = [], [], [], []
        half1, half2, half_line = self.via1_nm // 2, self.via2_nm // 2, self.line_width_nm // 2
        xs = {}
        for s in stacks:
            x, y = s.x_nm, s.y_nm
            if s.layer == METAL1:
                grow = (0, self.via1_enc_nm) if s.pads_along_y else (self.via1_enc_nm, 0)
                metal1.append((METAL1, (x - half1 - grow[0], y - half1 - grow[1],
                                        x + half1 + grow[0], y + half1 + grow[1])))
                vias.append((VIA1, (x - half1, y - half1, x + half1, y + half1)))
            grow = (0, self.via2_enc_nm) if s.pads_along_y else (self.via2_enc_nm, 0)
            metal2.append((METAL2, (x - half2 - grow[0], y - half2 - grow[1], x + half2 + grow[0], y + half2 + grow[1])))
            metal3.append((METAL3, (x - half_line, s.line_y0_nm, x + half_line, s.line_y1_nm)))
            track = self.track_y_nm(s.net)
            vias += [(VIA2, (x - half2, y - half2, x + half2, y + half2)),
                     (VIA2, (x - half2, track - half2, x + half2, track + half2))]
            xs.setdefault(s.net, []).append(x)
        tracks = {}
        for net, x in xs.items():
            track, reach = self.track_y_nm(net), half2 + self.via2_enc_nm
            tracks[net] = (min(x) - reach, track - self.track_width_nm // 2,
                           max(x) + reach, track + self.track_width_nm // 2)
        return metal1 + metal2 + [(METAL2, b) for b in tracks.values()] + metal3 + vias, tracks


# ------------------------------------------------------------------ the cells

def paint(cell, shapes, ports):
    """Magic Tcl of a cell's shapes, its ports labelled in the order of cell.ports."""
    t = Tcl(cell.name)
    for layer, b in shapes:
        t.box(layer, *_um(b))
    for k, port in enumerate(cell.ports, 1):
        layer, b = ports[port]
        t.port(port, layer, *_um(b), k)
    return t


class VcoTail:
    """The VCO's 1:N PMOS tail mirror, MD and MT of the schematic; ports VDD, IN, TAIL."""

    primitive = "vco_tail"
    keys = ("schematic",)
    defaults = {}
    name = "vco_tail"
    ports = ["VDD", "IN", "TAIL"]

    def __init__(self, schematic):
        try:
            sch = _read(schematic)
            self.mirror = mirror_of(sch, "MD", "MT", "n")
        except SchematicError as e:
            raise ParameterError(str(e)) from None
        self.schematic_path = Path(schematic)

    def layout_nm(self):
        part = mirror_part(self.mirror)
        ports = {"VDD": part.pins["S"], "IN": part.pins["IN"], "TAIL": part.pins["OUT"]}
        return part.shapes, ports

    def bbox_nm(self):
        shapes, _ports = self.layout_nm()
        return Part(shapes, {}).bbox()

    def draw(self):
        shapes, ports = self.layout_nm()
        return paint(self, shapes, ports)

    def schematic(self):
        """None: the xschem schematic's netlist is the cell's schematic."""
        return None


class VcoBias:
    """The VCO's bias: the amplifier-held PTAT core, its start-up and the cascoded
    sink, each transistor of the schematic in its own ring (the sink mirror MN3 and
    MN4 in one), and the bias devices; ports VDDB, ISINK, VSS."""

    primitive = "vco_bias"
    keys = ("schematic",)
    defaults = {}
    name = "vco_bias"
    ports = ["VDDB", "ISINK", "VSS"]

    def __init__(self, schematic):
        try:
            sch = _read(schematic)
            self.mos = {name: mos_of(sch, name, "n") for name in PFETS}
            self.mos.update({name: mos_of(sch, name, "p") for name in NFETS})
            self.sink = mirror_of(sch, "MN3", "MN4", "p")
            self.devices = bias_devices_of(sch)
        except SchematicError as e:
            raise ParameterError(str(e)) from None
        self.schematic_path = Path(schematic)
        self.layout_nm()  # refuses a floorplan whose lines find no room

    def _part(self, name, side):
        if name == "sink":
            return mirror_part(self.sink, side)
        if name == "devices":
            return devices_part(self.devices, side)
        return mos_part(self.mos[name], side)

    def gap_nm(self):
        """Between neighbouring parts: two separate n-wells, and the wide metal2 spacing."""
        r = route_rules()
        g = _nm(r["grid_um"])
        need = max(_nm(r["nwell_space_um"]), _nm(r["psd_nwell_space_um"]), _nm(r["met2_wide_space_um"]))
        return -(-need // g) * g

    def _placed(self, channel, top_x_nm):
        """{name: Part} in their rows, the bottom row's tops at y = 0 and the
        top row's bottoms on the channel's top."""
        gap = self.gap_nm()
        parts = {}
        for row, side, x in ((BOTTOM_ROW, "top", 0), (TOP_ROW, "bottom", top_x_nm)):
            for name in row:
                part = self._part(name, side)
                x0, y0, x1, y1 = part.bbox()
                dy = -y1 if side == "top" else channel.height_nm - y0
                parts[name] = part.moved(x - x0, dy)
                x += x1 - x0 + gap
        return parts

    @lru_cache(maxsize=None)
    def layout_nm(self):
        """{"parts": {name: Part placed}, "shapes": routing shapes, "tracks": {net: box},
        "ports": {port: (layer, box)}}; the channel's bottom at y = 0."""
        tracks = [net for net in TRACKS if len(NETS[net]) > 1]
        channel = Channel(tracks, 0)
        # Parts at the same place in both rows put their gate pads at one x, so the
        # top row is moved right by whole metal3 pitches until every line finds room.
        for step in range(ROW_STEPS):
            parts = self._placed(channel, step * channel.line_pitch_nm)
            stacks = [channel.stack(net, *parts[name].pins[port], up=name in BOTTOM_ROW)
                      for net in tracks for name, port in NETS[net]]
            try:
                placed = channel.place(stacks)
                break
            except NoRoom:
                continue
        else:
            raise ParameterError(f"the channel's metal3 lines find no room with the top row moved "
                                 f"by up to {ROW_STEPS - 1} pitches")
        shapes, boxes = channel.shapes(placed)
        ports = {net: (METAL2, boxes[net]) for net in self.ports}
        return {"parts": parts, "shapes": shapes, "tracks": boxes, "ports": ports}

    def bbox_nm(self):
        layout = self.layout_nm()
        return Part([s for p in layout["parts"].values() for s in p.shapes] + layout["shapes"], {}).bbox()

    def draw(self):
        layout = self.layout_nm()
        shapes = [s for part in layout["parts"].values() for s in part.shapes] + layout["shapes"]
        return paint(self, shapes, layout["ports"])

    def schematic(self):
        """None: the xschem schematic's netlist is the cell's schematic."""
        return None
