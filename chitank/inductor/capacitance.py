"""The spiral's capacitances: the series overlap capacitance Cs (Eq. 2-6 of
*High-Q Integrated Inductors on Trenched Silicon Islands*, Sec. 2.2.3) and the
oxide capacitance Cox to the substrate (Fig. 2-2).

Cs = eps_ox A_overlap / t_M4-M5, where A_overlap is w_turn w_underpass / sin(theta)
for every turn or lead that the underpass crosses (n w^2 of Eq. 2-6 when all
cross at right angles), and eps_ox / t_M4-M5 is the kit's met5-over-met4
overlap coefficient (chitank.stack.caps). Cox = eps_ox l w / t_ox (Fig. 2-2)
takes the kit's met5 (and met4) area coefficient to the substrate for
eps_ox / t_ox, and adds the kit's perimeter (fringe) coefficient times the
exposed length of each edge: Fig. 2-2's form has no fringe term, yet a 1.26 um
thick met5 5.4 um above the substrate has a fringe about as large as its area
term on an edge that faces nothing. An edge that faces a parallel edge of the
same layer closer than that layer's height above the substrate sends its
fringe field to its neighbour, not down, so those stretches carry no fringe
here (a stated simplification; Magic's own extraction shields fringe over a
halo too). The parts of the underpass under met5 count in Cs and not in Cox.
"""
from chitank import stack
from chitank.inductor import ModelError

AF = 1e-18


def _cross(seg_a, seg_b):
    """(True, |sin theta|) when the centrelines cross inside both segments."""
    (x1, y1), (x2, y2) = seg_a.start, seg_a.end
    (x3, y3), (x4, y4) = seg_b.start, seg_b.end
    d = (x2 - x1) * (y4 - y3) - (y2 - y1) * (x4 - x3)
    if d == 0:
        return False, 0.0
    ta = ((x3 - x1) * (y4 - y3) - (y3 - y1) * (x4 - x3)) / d
    tb = ((x3 - x1) * (y2 - y1) - (y3 - y1) * (x2 - x1)) / d
    eps = 1e-9
    if eps < ta < 1 - eps and eps < tb < 1 - eps:
        return True, abs(d) / (seg_a.length_um * seg_b.length_um)
    return False, 0.0


def underpass_crossings(segments):
    """[(met5 segment, underpass segment, overlap area um2)] for each crossing;
    empty when there is no met4 underpass."""
    unders = [s for s in segments if s.layer == "met4"]
    tops = [s for s in segments if s.layer == "met5"]
    out = []
    for u in unders:
        for t in tops:
            hit, sin = _cross(u, t)
            if hit:
                out.append((t, u, t.width_um * u.width_um / sin))
    return out


def cs_f(segments, cap_corner="nom"):
    """Eq. 2-6: the overlap capacitance of the underpass and the turns it crosses."""
    if not any(s.layer == "met4" for s in segments):
        raise ModelError("no met4 underpass among the segments: Cs is the underpass's overlap")
    c = stack.caps(cap_corner)["met5_met4_overlap"]
    return sum(area for _t, _u, area in underpass_crossings(segments)) * c * AF


def _covered_um(intervals, length):
    """Length of [0, length] covered by the union of intervals."""
    pieces = sorted((max(0.0, a), min(length, b)) for a, b in intervals if b > 0 and a < length)
    total, end = 0.0, 0.0
    for a, b in pieces:
        if b <= end:
            continue
        total += b - max(a, end)
        end = b
    return total


def exposed_edge_um(seg, segments):
    """Length of seg's two long edges that faces no parallel edge of the same
    layer within the layer's height above the substrate."""
    halo = stack.heights_um()[seg.layer][0]
    (x0, y0), (x1, y1) = seg.start, seg.end
    length = seg.length_um
    ux, uy = (x1 - x0) / length, (y1 - y0) / length
    nx, ny = -uy, ux
    exposed = 0.0
    for side in (1.0, -1.0):
        shields = []
        for other in segments:
            if other is seg or other.layer != seg.layer:
                continue
            (a0, b0), (a1, b1) = other.start, other.end
            ol = other.length_um
            if abs(abs(((a1 - a0) * ux + (b1 - b0) * uy) / ol) - 1.0) > 1e-9:
                continue
            off = ((a0 - x0) * nx + (b0 - y0) * ny) * side
            gap = off - (seg.width_um + other.width_um) / 2.0
            if off <= 0 or gap > halo:
                continue
            t0 = (a0 - x0) * ux + (b0 - y0) * uy
            t1 = (a1 - x0) * ux + (b1 - y0) * uy
            shields.append((min(t0, t1), max(t0, t1)))
        exposed += length - _covered_um(shields, length)
    return exposed


def cox_f(segments, cap_corner="nom", fringe=True):
    """Capacitance of the spiral's metal to the substrate: met5 area and fringe,
    met4 area outside the overlaps and fringe (F)."""
    k = stack.caps(cap_corner)
    overlap_um2 = sum(area for _t, _u, area in underpass_crossings(segments))
    total_af = 0.0
    for seg in segments:
        if seg.layer not in ("met5", "met4"):
            raise ModelError(f"segment on {seg.layer!r}: only met4 and met5 are described")
        area = seg.width_um * seg.length_um
        total_af += area * k[f"{seg.layer}_area"]
        if fringe:
            total_af += exposed_edge_um(seg, segments) * k[f"{seg.layer}_fringe"]
    total_af -= overlap_um2 * k["met4_area"]
    return total_af * AF


def metal_area_um2(segments):
    """Footprint w l summed over the segments: the 'total inductor area' of
    Eqs. 2-8 and 2-9 (the w l of Fig. 2-2)."""
    return sum(s.width_um * s.length_um for s in segments)
