* extracted spiral with two marker resistors: the substitution must refuse it
.subckt spiral_case A B
R0 B A sky130_fd_pr__res_generic_m5 w=10 l=2
R1 A B sky130_fd_pr__res_generic_m5 w=10 l=2
Cw1 A 0 100f
.ends spiral_case
