"""The VCO's spiral as the budget and the core's benches take it before the tile is laid out."""
from chitank.inductor import pi
from chitank.primitives.shield import Shield
from chitank.primitives.spiral import OctagonSpiral

SPIRAL = OctagonSpiral(3, 20, 2, 280, shield="met1")
# the shield check's coverage on the built 250 um shield (run M2), stated for the 280 um one
SHIELD_COVERAGE = 0.7348
# series R allowance for current crowding at w 20, dout 280 um (third review, V7)
CROWDING = 0.11


def model(res, cap, temp_c):
    """The pi model of SPIRAL over its shield at a resistor and capacitor corner and a temperature."""
    return pi.from_segments(SPIRAL.name, SPIRAL.segments(), SPIRAL.shape, SPIRAL.n, SPIRAL.w_um, SPIRAL.s_um,
                            SPIRAL.dout_um, res, cap, temp_c, Shield(SPIRAL.dout_um), SHIELD_COVERAGE)
