# bad cells file: a cross-coupled pair of the made-up kit nokit, which is not this machine's kit
kit = "nokit"

[[cell]]
primitive = "pair"
type = "nfet"
w = 5
l = 0.15
nf = 12
