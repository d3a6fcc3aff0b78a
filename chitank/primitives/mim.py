"""MIM capacitor on metal3: the kit's sky130_fd_pr__cap_mim_m3_1, drawn from
Magic layer types.

Geometry (origin at the MIM's lower left corner, all on the 5 nm grid):

- mimcap (CAPM over metal3, the dielectric and top plate): 0 .. w along x,
  0 .. l along y. Magic extracts it as sky130_fd_pr__cap_mim_m3_1 with w the
  extent along x and l along y, the mimcap node first (the top plate), then
  the metal3 under it (the bottom plate);
- metal3, the bottom plate: the mimcap grown by the metal3 enclosure (capm.3);
- mimcc, the contact from the top plate up to metal4 (via3 cuts that Magic
  places in it): the mimcap shrunk by the contact's enclosure (capm.4 -
  via3.4), so that the whole top plate is contacted;
- metal4, the top plate brought out: the mimcc grown by metal4's overlap of
  the contact (met4.3 - via3.4).

Ports: C0 on metal4 (the top plate) first, C1 on metal3 (the bottom plate),
on the metal3 ring left of the mimcap.
"""
from chitank import mimrules, tech
from chitank.magic import Tcl
from chitank.primitives import ParameterError, name_part, number


def _nm(x_um):
    return round(x_um * 1000)


class MimCap:
    """MIM capacitor w_um along x by l_um along y (the mimcap's size)."""

    primitive = "mim"
    defaults = {}
    keys = ("w", "l")
    device = mimrules.MIM_DEVICE

    def __init__(self, w, l):
        self.w_um = number("w", w)
        self.l_um = number("l", l)
        self.check()

    @property
    def name(self):
        return f"{self.primitive}_w{name_part(self.w_um)}_l{name_part(self.l_um)}"

    @property
    def ports(self):
        return ["C0", "C1"]

    def check(self):
        r = mimrules.rules()
        g_nm = _nm(tech.grid_um())
        for key, v in (("w", self.w_um), ("l", self.l_um)):
            if abs(v * 1000 - round(v * 1000)) > 1e-6 or _nm(v) % g_nm:
                raise ParameterError(f"{key} = {v:g} um is off the {g_nm} nm grid")
            if v < r["mim_width_um"] - 1e-9:
                raise ParameterError(f"{key} = {v:g} um is below the MIM width rule "
                                     f"{r['mim_width_um']:g} um (capm.1)")
        # the contact inside the enclosure keeps its own minimum width
        inner = min(self.w_um, self.l_um) - 2 * r["mim_mimcc_enclosure_um"]
        if inner < r["mimcc_width_um"] - 1e-9:
            raise ParameterError(
                f"the MIM contact would be {inner:g} um wide, below its width rule "
                f"{r['mimcc_width_um']:g} um (via3.1 + 2 * via3.4)")

    # ------------------------------------------------------------ geometry (um)

    def boxes(self, x_um=0.0, y_um=0.0):
        """(Magic layer, x1, y1, x2, y2) of every box, um, with the mimcap's
        lower left corner at (x_um, y_um)."""
        r = mimrules.rules()
        e3 = r["met3_mim_enclosure_um"]
        ec = r["mim_mimcc_enclosure_um"]
        e4 = r["met4_mimcc_enclosure_um"]
        x2, y2 = x_um + self.w_um, y_um + self.l_um
        return [
            (mimrules.MET3, x_um - e3, y_um - e3, x2 + e3, y2 + e3),
            (mimrules.MIMCAP, x_um, y_um, x2, y2),
            (mimrules.MIMCC, x_um + ec, y_um + ec, x2 - ec, y2 - ec),
            (mimrules.MET4, x_um + ec - e4, y_um + ec - e4, x2 - ec + e4, y2 - ec + e4),
        ]

    def paint(self, tcl, x_um=0.0, y_um=0.0):
        """Paint the capacitor into a chitank.magic.Tcl with the mimcap's lower
        left corner at (x_um, y_um); no labels. Returns the plates' boxes:
        {"C0": the metal4 box, "C1": the metal3 box}."""
        out = {}
        for layer, x1, y1, x2, y2 in self.boxes(x_um, y_um):
            tcl.box(layer, x1, y1, x2, y2)
            if layer == mimrules.MET4:
                out["C0"] = (x1, y1, x2, y2)
            elif layer == mimrules.MET3:
                out["C1"] = (x1, y1, x2, y2)
        return out

    def draw(self):
        """Magic Tcl for the capacitor alone, ports C0 (metal4) and C1 (metal3)."""
        t = Tcl(self.name)
        plates = self.paint(t)
        t.port("C0", mimrules.MET4, *plates["C0"], 1)
        # C1 on the metal3 ring left of the mimcap, clear of the top plate
        x1 = plates["C1"][0]
        t.port("C1", mimrules.MET3, x1, 0.0, 0.0, self.l_um, 2)
        return t

    def schematic(self):
        """SPICE schematic of the cell, written from its parameters, apart from the layout."""
        return (f"* {self.name}: MIM capacitor on metal3, w={self.w_um:g} l={self.l_um:g} um\n"
                "* written by chitank.primitives.mim from the cell's parameters; C0 the top\n"
                "* plate (metal4), C1 the bottom plate (metal3)\n"
                f".subckt {self.name} {' '.join(self.ports)}\n"
                f"XC1 C0 C1 {self.device} l={self.l_um:g} w={self.w_um:g}\n"
                ".ends\n")
