# bad cells file: a top-level key that a cells file does not have (process)
kit = "sky130"
process = "typical"

[[cell]]
primitive = "spiral_square"
n = 2
w = 10
s = 2
dout = 150
