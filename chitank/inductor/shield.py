"""The pi model's shielded mode: a spiral over chitank's slotted met1 ground
shield (chitank.primitives.shield), as the layout check judged it
(chitank.check.shield).

*High-Q Integrated Inductors on Trenched Silicon Islands*, Fig. 2-2, ends the
spiral's shunt on the substrate through Cox and Rsi || Csi. Over the shield,
the covered part of the footprint ends instead on the grounded shield
(*Through-Silicon-Via Inductor: Is It Real or Just a Fantasy?*, Sec. 1.3.2):

- the capacitance splits by the shield's coverage of the footprint, as the
  check measured it: the covered fraction takes the kit's met5 (met4) over
  met1 area and sideoverlap coefficients, the rest the coefficients to the
  substrate, both on the same areas and exposed edges as Cox
  (chitank.inductor.capacitance); the leads outside the footprint are counted
  at the same fraction, a stated simplification;
- the covered part's branch is Cox_shield / 2 in series with the shield's own
  resistance at each port; the uncovered part keeps the substrate branch of
  Eqs. 2-7 to 2-9 on its share of the area.

The shield's resistance is a stated estimate from its drawn sizes and the kit's
met1 sheet resistance: each half of the spine ring, fed from the VSS port at
one end and loaded evenly, counts a third of its end-to-end resistance, the two
halves in parallel; the fingers, loaded evenly over a triangle of height
dout/2, count rsh (dout/6) / (4 dout coverage). Both ports' currents cross it,
so each port's branch carries twice that.
"""
from chitank import stack
from chitank.inductor import ModelError
from chitank.inductor.capacitance import AF, exposed_edge_um, underpass_crossings


def split_cox_f(segments, coverage, cap_corner="nom"):
    """(capacitance to the shield, capacitance to the substrate) in F."""
    if not 0.0 < coverage <= 1.0:
        raise ModelError(f"shield coverage {coverage!r}: not a fraction above 0")
    k = stack.caps(cap_corner)
    to_shield = to_sub = 0.0
    for seg in segments:
        if seg.layer not in ("met5", "met4"):
            raise ModelError(f"segment on {seg.layer!r}: only met4 and met5 are described")
        area = seg.width_um * seg.length_um
        edge = exposed_edge_um(seg, segments)
        to_shield += coverage * (area * k[f"{seg.layer}_met1_overlap"] + edge * k[f"{seg.layer}_met1_fringe"])
        to_sub += (1 - coverage) * (area * k[f"{seg.layer}_area"] + edge * k[f"{seg.layer}_fringe"])
    under_met5_um2 = sum(a for _t, _u, a in underpass_crossings(segments))
    to_shield -= coverage * under_met5_um2 * k["met4_met1_overlap"]
    to_sub -= (1 - coverage) * under_met5_um2 * k["met4_area"]
    return to_shield * AF, to_sub * AF


def r_shield_ohm(shield, coverage, res_corner="nom", temp_c=27.0):
    """The shield's resistance from its port to the spiral's footprint (ohm)."""
    if not 0.0 < coverage <= 1.0:
        raise ModelError(f"shield coverage {coverage!r}: not a fraction above 0")
    rsh = stack.sheet_at_ohm_sq("met1", res_corner, temp_c)
    side_um = shield.dout_um + 2 * shield.margin_um + shield.spine_um  # the ring's centreline
    half_ring_sq = 2 * side_um / shield.spine_um
    r_spine = rsh * half_ring_sq / 3.0 / 2.0
    r_fingers = rsh * (shield.dout_um / 6.0) / (4.0 * shield.dout_um * coverage)
    return r_spine + r_fingers
