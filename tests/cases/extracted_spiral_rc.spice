* extracted spiral netlist in Magic's format, written for this test (Magic did not make it), with parasitics "rc": net A in three pieces joined by wire resistors
.subckt spiral_case A B
R0 B A__2 sky130_fd_pr__res_generic_m5 w=10 l=2
R1 A A__1 0.8
R2 A__1 A__2 0.7
Cw0 A B 7.762e-17
Cw1 A untied_substrate 100f
Cw2 A__1 untied_substrate 1.0e-13
Cw3 A__2 untied_substrate 0.1p
Cw4 B untied_substrate 2e-15
Rsubstrate untied_substrate 0 1m
.ends spiral_case
