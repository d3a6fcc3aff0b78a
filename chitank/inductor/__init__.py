"""chitank's inductor model: the physical pi model of *High-Q Integrated
Inductors on Trenched Silicon Islands* (Fig. 2-2), one module per term, fed by
the centreline segments of the spiral as drawn (chitank.geometry.Segment).

The model refuses what it cannot describe with ModelError; it never returns a
number for it.
"""


class ModelError(ValueError):
    """A geometry or a parameter that the inductor model does not describe."""
