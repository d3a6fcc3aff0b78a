# bad cells file: no kit named
[[cell]]
primitive = "spiral_square"
n = 2
w = 10
s = 2
dout = 150
