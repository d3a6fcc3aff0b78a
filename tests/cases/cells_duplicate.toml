# bad cells file: the same cell listed twice (w written once as 10, once as 10.0)
kit = "sky130"

[[cell]]
primitive = "spiral_square"
n = 2
w = 10
s = 2
dout = 150

[[cell]]
primitive = "spiral_square"
n = 2
w = 10.0
s = 2
dout = 150
