"""Centreline segments: the one description of a drawn conductor that the
generators draw from and that the inductor model reads."""
from dataclasses import dataclass

EAST, NORTH, WEST, SOUTH = (1, 0), (0, 1), (-1, 0), (0, -1)


@dataclass(frozen=True)
class Segment:
    """A straight piece of conductor along its centreline.

    The current runs from start to end (direction +1) or back (-1), with the
    port A to port B current taken as positive.
    """
    start: tuple
    end: tuple
    width_um: float
    layer: str
    direction: int = 1
    role: str = "turn"  # turn, underpass or lead

    @property
    def length_um(self):
        (xa, ya), (xb, yb) = self.start, self.end
        return ((xb - xa) ** 2 + (yb - ya) ** 2) ** 0.5

    @property
    def unit(self):
        (xa, ya), (xb, yb) = self.start, self.end
        length = self.length_um
        return ((xb - xa) / length, (yb - ya) / length)


def clockwise(d):
    """The direction d turned 90 degrees clockwise."""
    return (d[1], -d[0])


def rect_of(seg, extend_um=None):
    """The Manhattan rectangle that a horizontal or vertical segment covers,
    extended by half its width past both ends unless told otherwise."""
    (xa, ya), (xb, yb) = seg.start, seg.end
    h = seg.width_um / 2.0
    e = h if extend_um is None else extend_um
    if ya == yb:
        return (min(xa, xb) - e, ya - h, max(xa, xb) + e, ya + h)
    if xa == xb:
        return (xa - h, min(ya, yb) - e, xa + h, max(ya, yb) + e)
    raise ValueError("rect_of takes a horizontal or vertical segment only")
