v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica cell, storage tied to 0} 0 -420 0 0 0.3 0.3 {}
T {written by scripts/gen_cells.py} 0 -380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=N6 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_N6_20_-30 lab=RBL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_N6_-20_0 lab=RWL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_N6_20_30 lab=Q}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_N6_20_0 lab=VSS}
T {as cell access} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=N2 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l_N2_340_-30 lab=Q}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_N2_300_0 lab=VDD}
C {devices/lab_pin.sym} 340 30 0 1 {name=l_N2_340_30 lab=F}
C {devices/lab_pin.sym} 340 0 0 1 {name=l_N2_340_0 lab=VSS}
T {as cell pull-down} 380 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=N1 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_N1_660_-30 lab=F}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_N1_620_0 lab=VDD}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_N1_660_30 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_N1_660_0 lab=VSS}
T {as cell footer} 700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 0 0 0 {name=P1 L=0.15 W=0.64 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd="'0.29/0.64'" nrs="'0.29/0.64'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l_P1_980_-30 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l_P1_940_0 lab=VDD}
C {devices/lab_pin.sym} 980 30 0 1 {name=l_P1_980_30 lab=Q}
C {devices/lab_pin.sym} 980 0 0 1 {name=l_P1_980_0 lab=VDD}
T {off, drain load as cell} 1020 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=P2 L=0.3 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_P2_20_170 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_P2_-20_200 lab=Q}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_P2_20_230 lab=QB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_P2_20_200 lab=VDD}
T {gate load as cell} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=N3 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l_N3_340_170 lab=QB}
C {devices/lab_pin.sym} 300 200 0 0 {name=l_N3_300_200 lab=Q}
C {devices/lab_pin.sym} 340 230 0 1 {name=l_N3_340_230 lab=VSS}
C {devices/lab_pin.sym} 340 200 0 1 {name=l_N3_340_200 lab=VSS}
T {gate load as cell} 380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=N4 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l_N4_660_170 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l_N4_620_200 lab=Q}
C {devices/lab_pin.sym} 660 230 0 1 {name=l_N4_660_230 lab=VSS}
C {devices/lab_pin.sym} 660 200 0 1 {name=l_N4_660_200 lab=VSS}
T {gate load as cell} 700 180 0 0 0.2 0.2 {}
