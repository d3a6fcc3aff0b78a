# bad cells file: a square spiral with a key the primitive does not take (din)
kit = "sky130"

[[cell]]
primitive = "spiral_square"
n = 2
w = 10
s = 2
dout = 150
din = 80
