"""Greenhouse's summation (Table 2-1 of *High-Q Integrated Inductors on
Trenched Silicon Islands*, the expanded Grover form): the self-inductance of
every straight segment plus the signed mutual inductance of every pair of
segments that are not perpendicular.

- Self: L = 2e-4 l [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)] nH, l in um.
- Parallel pairs: Neumann's integral of two parallel filaments in closed form,
  M = 1e-4 [F(a2-b1) - F(a1-b1) - F(a2-b2) + F(a1-b2)] nH with
  F(x) = x asinh(x/d) - sqrt(x^2 + d^2), for any overlap or offset along the
  axis; d is the geometric mean distance of the two equal rectangles for
  side-by-side segments on one layer (Greenhouse's series), the centreline
  distance otherwise. Collinear segments use the limit d -> 0.
- Pairs at 45 or 135 degrees (and any other angle): Neumann's integral over the
  centrelines, M = 1e-4 cos(theta) int int ds1 ds2 / r, with the inner integral
  in closed form and the outer one by Gauss-Legendre quadrature on a mesh graded
  towards both ends (a shared vertex makes the integrand log-singular there).
  Design review R2: parallel pairs alone read an octagon about 25% low.

The sign is that of the dot product of the two currents' directions.
mu0 / (4 pi) = 1e-7 H/m = 1e-4 nH/um.
"""
import math

import numpy as np

from chitank import stack
from chitank.inductor import ModelError

MU0_4PI_NH_PER_UM = 1e-4
_GL_X, _GL_W = np.polynomial.legendre.leggauss(12)
_GRADE_LEVELS = 12  # geometric mesh: pieces of 1/2, 1/4, ... of each half at both ends


def _height(layer):
    try:
        return stack.layer_height_um(layer)
    except stack.StackError as e:
        raise ModelError(str(e)) from None


def thickness_um(layer):
    """Metal thickness of a layer from the kit's stack."""
    return _height(layer)[1]


def z_centre_um(layer):
    """Height of a layer's mid-plane from the kit's stack."""
    bottom, t = _height(layer)
    return bottom + t / 2.0


def self_l_nh(l_um, w_um, t_um):
    """Greenhouse's self-inductance of a straight bar of rectangular section."""
    if not (l_um > 0 and w_um > 0 and t_um > 0):
        raise ModelError(f"segment l = {l_um!r}, w = {w_um!r}, t = {t_um!r} um: all must be positive")
    wt = w_um + t_um
    return 2e-4 * l_um * (math.log(2 * l_um / wt) + 0.50049 + wt / (3 * l_um))


def gmd_um(d_um, w_um):
    """Geometric mean distance of two equal side-by-side rectangles of width w,
    centres d apart (Greenhouse's series; d >= w, no overlap)."""
    if d_um < w_um:
        raise ModelError(f"parallel segments {d_um:g} um apart overlap at width {w_um:g} um")
    q = (w_um / d_um) ** 2
    series = q / 12 + q ** 2 / 60 + q ** 3 / 168 + q ** 4 / 360 + q ** 5 / 660
    return d_um * math.exp(-series)


def _f(x, d):
    if d == 0.0:
        ax = abs(x)
        return ax * math.log(ax) if ax > 0 else 0.0
    return x * math.asinh(x / d) - math.hypot(x, d)


def mutual_parallel_nh(a1, a2, b1, b2, d_um):
    """Mutual inductance of two parallel filaments along one axis, the first over
    [a1, a2], the second over [b1, b2] (um, a1 < a2, b1 < b2), d apart; the
    currents run the same way. d = 0 is allowed for collinear pieces that do
    not overlap."""
    if d_um == 0.0 and min(a2, b2) - max(a1, b1) > 1e-9:
        raise ModelError("collinear segments overlap: a short, not an inductor")
    s = _f(a2 - b1, d_um) - _f(a1 - b1, d_um) - _f(a2 - b2, d_um) + _f(a1 - b2, d_um)
    return MU0_4PI_NH_PER_UM * s


def _asinh_diff(a, b, h):
    """asinh(a/h) - asinh(b/h) for arrays, h >= 0, stable for h -> 0."""
    a, b, h = np.broadcast_arrays(np.asarray(a, float), np.asarray(b, float), np.asarray(h, float))
    # asinh(a/h) - asinh(b/h) = asinh(-b/h) - asinh(-a/h): use the form whose
    # first argument is the positive one
    neg = (a <= 0) & (b <= 0)
    a2 = np.where(neg, -b, a)
    b2 = np.where(neg, -a, b)
    top = a2 + np.hypot(a2, h)
    # b2 + hypot(b2, h) loses digits when b2 < 0: write it as h^2 / (hypot - b2)
    hb = np.hypot(b2, h)
    bottom = np.where(b2 >= 0, b2 + hb, (h * h) / np.where(hb - b2 > 0, hb - b2, 1.0))
    if np.any(bottom <= 0) or np.any(top <= 0):
        raise ModelError("two segments cross or touch inside their length: not a spiral")
    return np.log(top) - np.log(bottom)


def _graded_nodes(length):
    """Quadrature nodes and weights over [0, length], graded towards both ends."""
    edges = [0.0]
    for k in range(_GRADE_LEVELS, 0, -1):
        edges.append(0.5 * length * 2.0 ** -k)
    edges.append(0.5 * length)
    for k in range(1, _GRADE_LEVELS + 1):
        edges.append(length - 0.5 * length * 2.0 ** -k)
    edges.append(length)
    xs, ws = [], []
    for lo, hi in zip(edges, edges[1:]):
        half = 0.5 * (hi - lo)
        xs.append(lo + half * (_GL_X + 1.0))
        ws.append(half * _GL_W)
    return np.concatenate(xs), np.concatenate(ws)


def mutual_neumann_nh(p0, u, l1, q0, v, l2):
    """Neumann's mutual inductance of two straight filaments in 3-D (um):
    the first from p0 along unit u for l1, the second from q0 along unit v for l2;
    both currents run along their unit vectors."""
    p0, u, q0, v = (np.asarray(x, float) for x in (p0, u, q0, v))
    cos = float(np.dot(u, v))
    if abs(cos) < 1e-12:
        return 0.0
    s, ws = _graded_nodes(l2)
    pts = q0[None, :] + s[:, None] * v[None, :]
    rel = pts - p0[None, :]
    tp = rel @ u
    perp = rel - tp[:, None] * u[None, :]
    h = np.sqrt(np.maximum((perp * perp).sum(axis=1), 0.0))
    inner = _asinh_diff(l1 - tp, -tp, h)
    return MU0_4PI_NH_PER_UM * cos * float(np.dot(ws, inner))


def _vec3(seg):
    z = z_centre_um(seg.layer)
    p = np.array([seg.start[0], seg.start[1], z])
    q = np.array([seg.end[0], seg.end[1], z])
    length = float(np.linalg.norm(q - p))
    if length <= 0:
        raise ModelError(f"a {seg.role} segment of zero length at {seg.start}")
    d = (q - p) / length
    if seg.direction not in (1, -1):
        raise ModelError(f"segment current direction {seg.direction!r}: only +1 or -1")
    return p, d, length


def mutual_nh(seg_a, seg_b):
    """Signed mutual inductance of two segments (nH); zero when perpendicular."""
    pa, ua, la = _vec3(seg_a)
    pb, ub, lb = _vec3(seg_b)
    sign = seg_a.direction * seg_b.direction
    cos = float(np.dot(ua, ub))
    if abs(cos) < 1e-9:
        return 0.0
    if abs(abs(cos) - 1.0) < 1e-9:
        # parallel: coordinates along ua
        a1, a2 = 0.0, la
        b_start, b_end = float(np.dot(pb - pa, ua)), float(np.dot(pb + ub * lb - pa, ua))
        b1, b2 = min(b_start, b_end), max(b_start, b_end)
        rel = pb - pa
        perp = rel - np.dot(rel, ua) * ua
        d = float(np.linalg.norm(perp))
        if d < 1e-9:
            d = 0.0
        elif seg_a.layer == seg_b.layer and abs(perp[2]) < 1e-9:
            w = 0.5 * (seg_a.width_um + seg_b.width_um)
            d = gmd_um(d, w)
        same_way = 1.0 if cos > 0 else -1.0
        return sign * same_way * mutual_parallel_nh(a1, a2, b1, b2, d)
    return sign * mutual_neumann_nh(pa, ua, la, pb, ub, lb)


def l_greenhouse_nh(segments):
    """Greenhouse's inductance (nH) of a chain of segments: sum of the self
    terms and of every signed mutual term, each pair counted both ways."""
    segs = list(segments)
    if not segs:
        raise ModelError("no segment: nothing to sum")
    total = 0.0
    for seg in segs:
        total += self_l_nh(seg.length_um, seg.width_um, thickness_um(seg.layer))
    for i in range(len(segs)):
        for j in range(i + 1, len(segs)):
            total += 2.0 * mutual_nh(segs[i], segs[j])
    return total
