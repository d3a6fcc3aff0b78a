v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:16 PMOS tail mirror on VDD: the diode IN takes the bias's sink current} 40 -400 0 0 0.3 0.3 {}
C {iopin.sym} 60 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -310 0 0 {name=p2 lab=IN}
C {iopin.sym} 60 -280 0 0 {name=p3 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MD L=1.2 W=20 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=p4 lab=VDD}
C {lab_pin.sym} 280 -250 0 0 {name=p5 lab=IN}
C {lab_pin.sym} 320 -220 0 1 {name=p6 lab=IN}
C {lab_pin.sym} 320 -250 0 1 {name=p7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=MT L=1.2 W=20 nf=1 mult=256 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 480 -250 0 0 {name=p9 lab=IN}
C {lab_pin.sym} 520 -220 0 1 {name=p10 lab=TAIL}
C {lab_pin.sym} 520 -250 0 1 {name=p11 lab=VDD}
