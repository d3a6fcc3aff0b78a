"""chitank.magic: the Tcl writer on the 5 nm grid refuses, never rounds."""
import math

import pytest

from chitank.magic import GeometryError, Tcl, fmt_um, grid_units


def test_off_grid_point_refused():
    with pytest.raises(GeometryError):
        grid_units(0.0012)
    with pytest.raises(GeometryError):
        Tcl("cell").box("metal5", 0, 0, 1.0025, 1.0)


def test_box_on_grid_written_exactly():
    t = Tcl("cell")
    t.box("metal5", -1.005, 0, 2.5, 10.010)
    assert "box values -1.005um 0.000um 2.500um 10.010um" in t.lines
    assert fmt_um(-1.005) == "-1.005um"
    assert fmt_um(-0.005) == "-0.005um"
    assert fmt_um(123.455) == "123.455um"


def test_30_degree_edge_refused():
    pts = [(0, 0), (1.735, 0), (1.735, 1.0)]
    angle_deg = math.degrees(math.atan2(1.0, 1.735))
    assert abs(angle_deg - 30.0) < 0.1
    with pytest.raises(GeometryError):
        Tcl("cell").polygon("metal5", pts)


def test_45_degree_and_manhattan_edges_accepted():
    t = Tcl("cell")
    t.polygon("metal5", [(0, 0), (1.0, 0), (1.0, 1.0)])
    t.polygon("metal5", [(0, 0), (2.0, 0), (2.0, 0.5), (0, 0.5)])
    assert t.lines[-2] == "polygon metal5 0.000um 0.000um 1.000um 0.000um 1.000um 1.000um"
    assert t.lines[-1] == ("polygon metal5 0.000um 0.000um 2.000um 0.000um "
                           "2.000um 0.500um 0.000um 0.500um")


@pytest.mark.parametrize("bad", ["abc", float("nan"), float("inf"), None])
def test_garbled_coordinate_refused(bad):
    with pytest.raises(GeometryError):
        grid_units(bad)
    with pytest.raises(GeometryError):
        Tcl("cell").box("metal5", bad, 0, 1.0, 1.0)
