# bad cells file: a kit other than sky130 (the made-up name nokit)
kit = "nokit"

[[cell]]
primitive = "spiral_square"
n = 2
w = 10
s = 2
dout = 150
