"""Magic Tcl writer on the kit's 5 nm grid.

Coordinates are in um. A coordinate off the grid, or a polygon edge that is
neither Manhattan nor at 45 degrees, is refused, never rounded.
"""
from chitank import tech


class GeometryError(ValueError):
    """A shape that can't be drawn as asked on the kit's grid."""


def grid_units(x_um, grid_um=None):
    """Integer count of grid steps in x_um; refuses a value off the grid."""
    g = grid_um if grid_um is not None else tech.grid_um()
    try:
        x = float(x_um)
    except (TypeError, ValueError):
        raise GeometryError(f"coordinate {x_um!r} is not a number") from None
    if x != x or x in (float("inf"), float("-inf")):
        raise GeometryError(f"coordinate {x_um!r} is not finite")
    n = round(x / g)
    if abs(n * g - x) > 1e-6 * g + 1e-9:
        raise GeometryError(f"coordinate {x_um} um is off the {g * 1000:g} nm grid")
    return n


def fmt_um(x_um, grid_um=None):
    """The coordinate as Magic reads it, in um, exact on the grid."""
    g = grid_um if grid_um is not None else tech.grid_um()
    n = grid_units(x_um, g)
    nm = n * round(g * 1000)
    sign = "-" if nm < 0 else ""
    nm = abs(nm)
    return f"{sign}{nm // 1000}.{nm % 1000:03d}um"


class Tcl:
    """Accumulates the Tcl text for one Magic cell."""

    def __init__(self, cell):
        if not cell or not all(c.isalnum() or c == "_" for c in cell):
            raise GeometryError(f"cell name {cell!r}: letters, digits and _ only")
        self.cell = cell
        # Magic's internal unit in the kit is 10 nm (gdsii style: scalefactor 10
        # nanometers) and the grid is 5 nm: a box finer than the unit rescales
        # Magic's grid, but a polygon is snapped to the unit it finds. So the
        # unit is halved first, for every cell alike.
        self.lines = [
            "drc off",
            "scalegrid 1 2",
            "snap internal",
            f"load {cell} -silent",
        ]

    def _box(self, x1, y1, x2, y2):
        if not (grid_units(x2) > grid_units(x1) and grid_units(y2) > grid_units(y1)):
            raise GeometryError(f"empty box ({x1}, {y1}) to ({x2}, {y2})")
        return "box values " + " ".join(fmt_um(v) for v in (x1, y1, x2, y2))

    def box(self, layer, x1, y1, x2, y2):
        """Paint a rectangle of a Magic layer type."""
        self.lines.append(self._box(x1, y1, x2, y2))
        self.lines.append(f"paint {layer}")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)

    def polygon(self, layer, points):
        """Paint a closed polygon; every edge Manhattan or at 45 degrees."""
        pts = [(grid_units(x), grid_units(y)) for x, y in points]
        if len(pts) < 3:
            raise GeometryError("a polygon needs at least three points")
        for (xa, ya), (xb, yb) in zip(pts, pts[1:] + pts[:1]):
            dx, dy = xb - xa, yb - ya
            if dx == 0 and dy == 0:
                raise GeometryError("a polygon has a repeated point")
            if not (dx == 0 or dy == 0 or abs(dx) == abs(dy)):
                raise GeometryError(
                    f"edge ({xa}, {ya}) to ({xb}, {yb}) in grid steps is neither Manhattan nor 45 degrees")
        coords = " ".join(f"{fmt_um(x)} {fmt_um(y)}" for x, y in points)
        self.lines.append(f"polygon {layer} {coords}")

    def label(self, text, layer, x1, y1, x2, y2):
        """A text label on a layer, over a box."""
        if not text or any(c.isspace() for c in text):
            raise GeometryError(f"label {text!r} must be one word")
        self.lines.append(self._box(x1, y1, x2, y2))
        self.lines.append(f"label {text} FreeSans 1 0 0 0 c {layer}")

    def port(self, text, layer, x1, y1, x2, y2, index):
        """A label made a port of the cell, with its order."""
        self.label(text, layer, x1, y1, x2, y2)
        self.lines.append(f"port make {int(index)}")

    def text(self, gds_path=None):
        """The whole script; Magic runs it in the folder where the .mag goes."""
        out = list(self.lines)
        out.append("select top cell")
        out.append(f"save {self.cell}")
        if gds_path:
            out.append(f"gds write {gds_path}")
        out.append("quit -noprompt")
        return "\n".join(out) + "\n"
