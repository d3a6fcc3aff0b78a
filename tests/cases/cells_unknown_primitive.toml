# bad cells file: a primitive that chitank does not have (spiral_octagon)
kit = "sky130"

[[cell]]
primitive = "spiral_octagon"
n = 2
w = 10
s = 2
dout = 150
