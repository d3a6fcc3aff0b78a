v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT reference: the amplifier MA1 to MA4 holds E1 and X level, MP1 and MP2 feed Q1 and R_B with Q8} 40 -1000 0 0 0.3 0.3 {}
T {amplifier tail: MA5 from R_A through MNA, MA6 from the cascode bias VB} 40 -960 0 0 0.3 0.3 {}
T {start-up: MPU pulls SU up, MS1 pulls G down and MSX the tail's gate, until MP5 lifts SD and MS2 lets go} 40 -920 0 0 0.3 0.3 {}
T {sink: MP3 copies the PTAT current, MN3 and MN4 sink six times it through the cascode MN4C} 40 -880 0 0 0.3 0.3 {}
C {iopin.sym} 60 -820 0 0 {name=p1 lab=VDDB}
C {iopin.sym} 60 -790 0 0 {name=p2 lab=ISINK}
C {iopin.sym} 60 -760 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=MP1 L=2 W=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=p4 lab=VDDB}
C {lab_pin.sym} 280 -700 0 0 {name=p5 lab=G}
C {lab_pin.sym} 320 -670 0 1 {name=p6 lab=E1}
C {lab_pin.sym} 320 -700 0 1 {name=p7 lab=VDDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -700 0 0 {name=MP2 L=2 W=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -730 0 1 {name=p8 lab=VDDB}
C {lab_pin.sym} 480 -700 0 0 {name=p9 lab=G}
C {lab_pin.sym} 520 -670 0 1 {name=p10 lab=X}
C {lab_pin.sym} 520 -700 0 1 {name=p11 lab=VDDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -700 0 0 {name=MP3 L=2 W=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=p12 lab=VDDB}
C {lab_pin.sym} 680 -700 0 0 {name=p13 lab=G}
C {lab_pin.sym} 720 -670 0 1 {name=p14 lab=D}
C {lab_pin.sym} 720 -700 0 1 {name=p15 lab=VDDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=MP4 L=2 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=p16 lab=VDDB}
C {lab_pin.sym} 880 -700 0 0 {name=p17 lab=G}
C {lab_pin.sym} 920 -670 0 1 {name=p18 lab=VB}
C {lab_pin.sym} 920 -700 0 1 {name=p19 lab=VDDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -700 0 0 {name=MP5 L=2 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 1 {name=p20 lab=VDDB}
C {lab_pin.sym} 1080 -700 0 0 {name=p21 lab=G}
C {lab_pin.sym} 1120 -670 0 1 {name=p22 lab=SD}
C {lab_pin.sym} 1120 -700 0 1 {name=p23 lab=VDDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -700 0 0 {name=MA3 L=3 W=6 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=p24 lab=VDDB}
C {lab_pin.sym} 1280 -700 0 0 {name=p25 lab=P}
C {lab_pin.sym} 1320 -670 0 1 {name=p26 lab=P}
C {lab_pin.sym} 1320 -700 0 1 {name=p27 lab=VDDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=MA4 L=3 W=6 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=p28 lab=VDDB}
C {lab_pin.sym} 1480 -700 0 0 {name=p29 lab=P}
C {lab_pin.sym} 1520 -670 0 1 {name=p30 lab=G}
C {lab_pin.sym} 1520 -700 0 1 {name=p31 lab=VDDB}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=MPU L=1 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 1 {name=p32 lab=VDDB}
C {lab_pin.sym} 1680 -700 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 1720 -670 0 1 {name=p34 lab=SU}
C {lab_pin.sym} 1720 -700 0 1 {name=p35 lab=VDDB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -560 0 0 {name=MA1 L=2 W=8 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=p36 lab=P}
C {lab_pin.sym} 280 -560 0 0 {name=p37 lab=X}
C {lab_pin.sym} 320 -530 0 1 {name=p38 lab=S}
C {lab_pin.sym} 320 -560 0 1 {name=p39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -560 0 0 {name=MA2 L=2 W=8 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=p40 lab=G}
C {lab_pin.sym} 480 -560 0 0 {name=p41 lab=E1}
C {lab_pin.sym} 520 -530 0 1 {name=p42 lab=S}
C {lab_pin.sym} 520 -560 0 1 {name=p43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -560 0 0 {name=MA5 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -590 0 1 {name=p44 lab=S}
C {lab_pin.sym} 680 -560 0 0 {name=p45 lab=NA}
C {lab_pin.sym} 720 -530 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 720 -560 0 1 {name=p47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=MA6 L=8 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -590 0 1 {name=p48 lab=S}
C {lab_pin.sym} 880 -560 0 0 {name=p49 lab=VB}
C {lab_pin.sym} 920 -530 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 920 -560 0 1 {name=p51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -560 0 0 {name=MNA L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -590 0 1 {name=p52 lab=NA}
C {lab_pin.sym} 1080 -560 0 0 {name=p53 lab=NA}
C {lab_pin.sym} 1120 -530 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 1120 -560 0 1 {name=p55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -560 0 0 {name=MN5 L=8 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=p56 lab=VB}
C {lab_pin.sym} 1280 -560 0 0 {name=p57 lab=VB}
C {lab_pin.sym} 1320 -530 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 1320 -560 0 1 {name=p59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=MS1 L=2 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=p60 lab=G}
C {lab_pin.sym} 280 -420 0 0 {name=p61 lab=SU}
C {lab_pin.sym} 320 -390 0 1 {name=p62 lab=VSS}
C {lab_pin.sym} 320 -420 0 1 {name=p63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -420 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=p64 lab=SU}
C {lab_pin.sym} 480 -420 0 0 {name=p65 lab=SD}
C {lab_pin.sym} 520 -390 0 1 {name=p66 lab=VSS}
C {lab_pin.sym} 520 -420 0 1 {name=p67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=p68 lab=SD}
C {lab_pin.sym} 680 -420 0 0 {name=p69 lab=NA}
C {lab_pin.sym} 720 -390 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 720 -420 0 1 {name=p71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -420 0 0 {name=MSX L=0.5 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=p72 lab=ISINK}
C {lab_pin.sym} 880 -420 0 0 {name=p73 lab=SU}
C {lab_pin.sym} 920 -390 0 1 {name=p74 lab=VSS}
C {lab_pin.sym} 920 -420 0 1 {name=p75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=MN3 L=2 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -450 0 1 {name=p76 lab=D}
C {lab_pin.sym} 1080 -420 0 0 {name=p77 lab=D}
C {lab_pin.sym} 1120 -390 0 1 {name=p78 lab=VSS}
C {lab_pin.sym} 1120 -420 0 1 {name=p79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -420 0 0 {name=MN4 L=2 W=8 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -450 0 1 {name=p80 lab=N4}
C {lab_pin.sym} 1280 -420 0 0 {name=p81 lab=D}
C {lab_pin.sym} 1320 -390 0 1 {name=p82 lab=VSS}
C {lab_pin.sym} 1320 -420 0 1 {name=p83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -560 0 0 {name=MN4C L=0.5 W=8 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 1 {name=p84 lab=ISINK}
C {lab_pin.sym} 1480 -560 0 0 {name=p85 lab=VB}
C {lab_pin.sym} 1520 -530 0 1 {name=p86 lab=N4}
C {lab_pin.sym} 1520 -560 0 1 {name=p87 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 -200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=p88 lab=E1}
C {lab_pin.sym} 280 -200 0 0 {name=p89 lab=VSS}
C {lab_pin.sym} 320 -170 0 1 {name=p90 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 -280 0 0 {name=RB1 L=1.88 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -310 0 1 {name=p91 lab=X}
C {lab_pin.sym} 520 -250 0 1 {name=p92 lab=RBM}
C {lab_pin.sym} 500 -280 0 0 {name=p93 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 620 -280 0 0 {name=RB2 L=1.88 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -310 0 1 {name=p94 lab=RBM}
C {lab_pin.sym} 620 -250 0 1 {name=p95 lab=E8}
C {lab_pin.sym} 600 -280 0 0 {name=p96 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 500 -160 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=p97 lab=E8}
C {lab_pin.sym} 480 -160 0 0 {name=p98 lab=VSS}
C {lab_pin.sym} 520 -130 0 1 {name=p99 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 -260 0 0 {name=RA1 L=15.85 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -290 0 1 {name=p100 lab=VDDB}
C {lab_pin.sym} 900 -230 0 1 {name=p101 lab=RAM}
C {lab_pin.sym} 880 -260 0 0 {name=p102 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 -160 0 0 {name=RA2 L=15.85 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -190 0 1 {name=p103 lab=RAM}
C {lab_pin.sym} 900 -130 0 1 {name=p104 lab=NA}
C {lab_pin.sym} 880 -160 0 0 {name=p105 lab=VSS}
