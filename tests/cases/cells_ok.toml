# good cells file: one small square spiral, the cell that tests/test_build.py builds
kit = "sky130"

[[cell]]
primitive = "spiral_square"
n = 2
w = 6
s = 2
dout = 60
