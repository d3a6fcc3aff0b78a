# bad cells file: a square spiral without its dout key
kit = "sky130"

[[cell]]
primitive = "spiral_square"
n = 2
w = 10
s = 2
