# bad cells file: a cross-coupled pair of 5 fingers a side (nf odd: a drain column would be shared by the two sides)
kit = "sky130"

[[cell]]
primitive = "pair"
type = "nfet"
w = 5
l = 0.15
nf = 5
