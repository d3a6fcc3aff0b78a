# The primitives that chitank.cells registers but designs/primitives/cells.toml
# builds no cell of (the MOS cells were merged into the banks; the MIM, the
# xhigh_po resistor and the pnp are built by their own tests), one cell each,
# for tests/test_check_guard_ring.py: each must pass the guard-ring check.
# pnp sizes: the kit's least emitter, as tests/test_pnp.py reads it
# (chitank.primitives.pnp.model_sizes_um()); the generators refuse any other.
kit = "sky130"

[[cell]]
primitive = "mos"
type = "nfet"
w = 5
l = 0.15
nf = 4

[[cell]]
primitive = "mos"
type = "pfet"
w = 5
l = 0.15
nf = 4

[[cell]]
primitive = "mim"
w = 20
l = 20

[[cell]]
primitive = "res_xhigh_po"
w = 0.35
l = 3.5

[[cell]]
primitive = "pnp"
w = 0.68
l = 0.68

[[cell]]
primitive = "pnp_one"
w = 0.68
l = 0.68
count = 2
