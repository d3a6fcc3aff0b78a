# bad cells file: a primitive given as an array, not a name
kit = "sky130"

[[cell]]
primitive = ["spiral_square"]
n = 2
w = 10
s = 2
dout = 150
