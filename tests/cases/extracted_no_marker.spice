* extracted spiral with no marker resistor: the substitution must refuse it
.subckt spiral_case A B
R1 A B 0.1
Cw1 A 0 100f
.ends spiral_case
