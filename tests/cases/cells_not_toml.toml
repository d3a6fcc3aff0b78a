# bad cells file: a TOML syntax error (a value with no closing quote)
kit = "sky130

[[cell]]
primitive = "spiral_square"
n = 2
w = 10
s = 2
dout = 150
