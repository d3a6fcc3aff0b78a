# bad cells file: a primitive that chitank does not have (spiral_round)
kit = "sky130"

[[cell]]
primitive = "spiral_round"
n = 2
w = 10
s = 2
dout = 150
