* made-up model file: a cap_var_lvt whose .subckt holds two bins (.model cards with lmin, lmax, wmin, wmax in m), for the bin refusals of chitank.primitives.varactor; the kit's own model has no bin
.subckt sky130_fd_pr__cap_var_lvt c0 c1 b w=5 l=0.5
+ wc='w*1' lc='l*1'
.model cvar.0 nmos
+ lmin=1.8e-07 lmax=5.0e-07 wmin=1.0e-06 wmax=5.0e-06
.model cvar.1 nmos
+ lmin=5.0e-07 lmax=2.0e-06 wmin=1.0e-06 wmax=1.0e-05
c1 c0 c1 1f
.ends sky130_fd_pr__cap_var_lvt
