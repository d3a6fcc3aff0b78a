v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT reference: dVBE / R_B of the 1:8 pnp pair, MN1 and MN2 hold E1 and X level} 40 -720 0 0 0.3 0.3 {}
T {start-up: R_A pulls SU up, MS1 pulls B down until A rises and MS2 lets go} 40 -680 0 0 0.3 0.3 {}
T {sink: MP3 copies the PTAT current, a 1:6 NMOS mirror sinks it into the tail's diode} 40 -640 0 0 0.3 0.3 {}
C {iopin.sym} 60 -580 0 0 {name=p1 lab=VDDB}
C {iopin.sym} 60 -550 0 0 {name=p2 lab=ISINK}
C {iopin.sym} 60 -520 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=MP1 L=3 W=6 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=p4 lab=VDDB}
C {lab_pin.sym} 280 -500 0 0 {name=p5 lab=B}
C {lab_pin.sym} 320 -470 0 1 {name=p6 lab=A}
C {lab_pin.sym} 320 -500 0 1 {name=p7 lab=VDDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=MP2 L=3 W=6 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=p8 lab=VDDB}
C {lab_pin.sym} 480 -500 0 0 {name=p9 lab=B}
C {lab_pin.sym} 520 -470 0 1 {name=p10 lab=B}
C {lab_pin.sym} 520 -500 0 1 {name=p11 lab=VDDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=MP3 L=3 W=6 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=p12 lab=VDDB}
C {lab_pin.sym} 680 -500 0 0 {name=p13 lab=B}
C {lab_pin.sym} 720 -470 0 1 {name=p14 lab=D}
C {lab_pin.sym} 720 -500 0 1 {name=p15 lab=VDDB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -380 0 0 {name=MN1 L=2 W=8 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=p16 lab=A}
C {lab_pin.sym} 280 -380 0 0 {name=p17 lab=A}
C {lab_pin.sym} 320 -350 0 1 {name=p18 lab=E1}
C {lab_pin.sym} 320 -380 0 1 {name=p19 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -380 0 0 {name=MN2 L=2 W=8 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=p20 lab=B}
C {lab_pin.sym} 480 -380 0 0 {name=p21 lab=A}
C {lab_pin.sym} 520 -350 0 1 {name=p22 lab=X}
C {lab_pin.sym} 520 -380 0 1 {name=p23 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 -200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=p24 lab=E1}
C {lab_pin.sym} 280 -200 0 0 {name=p25 lab=VSS}
C {lab_pin.sym} 320 -170 0 1 {name=p26 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 -280 0 0 {name=RB1 L=1.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -310 0 1 {name=p27 lab=X}
C {lab_pin.sym} 520 -250 0 1 {name=p28 lab=RBM}
C {lab_pin.sym} 500 -280 0 0 {name=p29 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 620 -280 0 0 {name=RB2 L=1.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -310 0 1 {name=p30 lab=RBM}
C {lab_pin.sym} 620 -250 0 1 {name=p31 lab=E8}
C {lab_pin.sym} 600 -280 0 0 {name=p32 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 500 -160 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=p33 lab=E8}
C {lab_pin.sym} 480 -160 0 0 {name=p34 lab=VSS}
C {lab_pin.sym} 520 -130 0 1 {name=p35 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 -520 0 0 {name=RA1 L=7.925 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -550 0 1 {name=p36 lab=VDDB}
C {lab_pin.sym} 900 -490 0 1 {name=p37 lab=RAM}
C {lab_pin.sym} 880 -520 0 0 {name=p38 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 -420 0 0 {name=RA2 L=7.925 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -450 0 1 {name=p39 lab=RAM}
C {lab_pin.sym} 900 -390 0 1 {name=p40 lab=SU}
C {lab_pin.sym} 880 -420 0 0 {name=p41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=p42 lab=B}
C {lab_pin.sym} 980 -300 0 0 {name=p43 lab=SU}
C {lab_pin.sym} 1020 -270 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=p45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MS2 L=1 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=p46 lab=SU}
C {lab_pin.sym} 1180 -300 0 0 {name=p47 lab=A}
C {lab_pin.sym} 1220 -270 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=p49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MN3 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=p50 lab=D}
C {lab_pin.sym} 880 -160 0 0 {name=p51 lab=D}
C {lab_pin.sym} 920 -130 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 920 -160 0 1 {name=p53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -160 0 0 {name=MN4 L=2 W=4 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 1 {name=p54 lab=ISINK}
C {lab_pin.sym} 1080 -160 0 0 {name=p55 lab=D}
C {lab_pin.sym} 1120 -130 0 1 {name=p56 lab=VSS}
C {lab_pin.sym} 1120 -160 0 1 {name=p57 lab=VSS}
