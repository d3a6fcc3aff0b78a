# bad cells file: a width written as a word, w = "ten"
kit = "sky130"

[[cell]]
primitive = "spiral_square"
n = 2
w = "ten"
s = 2
dout = 150
