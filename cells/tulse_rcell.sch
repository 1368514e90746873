v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica cell, storage tied to 0} 0 -400 0 0 0.4 0.4 {}
T {access as in the bitcell} 90 -30 0 1 0.2 0.2 {}
T {held off, drain load
as in the bitcell} 330 -260 0 1 0.2 0.2 {}
T {calibration cell pull-down,
gate on VDD} 330 90 0 1 0.2 0.2 {}
T {calibration cell footer,
gate on VDD} 330 230 0 1 0.2 0.2 {}
T {gate load on Q
as in the bitcell} 740 -230 0 0 0.2 0.2 {}
T {gate load on Q
as in the bitcell} 740 80 0 0 0.2 0.2 {}
T {gate load on Q
as in the bitcell} 740 230 0 0 0.2 0.2 {}
N 0 -130 120 -130 {lab=RBL}
N 120 -130 120 -100 {lab=RBL}
N 0 -200 190 -200 {lab=RWL}
N 190 -200 190 -70 {lab=RWL}
N 160 -70 190 -70 {lab=RWL}
N 120 -40 240 -40 {lab=Q}
N 240 -40 360 -40 {lab=Q}
N 360 -140 360 -100 {lab=Q}
N 360 -100 360 -40 {lab=Q}
N 360 -40 360 20 {lab=Q}
N 360 -100 640 -100 {lab=Q}
N 640 -170 640 -100 {lab=Q}
N 640 -100 640 50 {lab=Q}
N 640 50 640 190 {lab=Q}
N 640 -170 660 -170 {lab=Q}
N 640 50 660 50 {lab=Q}
N 640 190 660 190 {lab=Q}
N 700 -140 700 -60 {lab=QB}
N 700 -60 700 20 {lab=QB}
N 360 80 360 120 {lab=F}
N 360 120 360 160 {lab=F}
N 0 -280 340 -280 {lab=VDD}
N 340 -280 360 -280 {lab=VDD}
N 360 -280 430 -280 {lab=VDD}
N 430 -280 700 -280 {lab=VDD}
N 700 -280 720 -280 {lab=VDD}
N 360 -200 360 -280 {lab=VDD}
N 700 -200 700 -280 {lab=VDD}
N 360 -170 340 -170 {lab=VDD}
N 340 -170 340 -280 {lab=VDD}
N 700 -170 720 -170 {lab=VDD}
N 720 -170 720 -280 {lab=VDD}
N 430 -280 430 -170 {lab=VDD}
N 430 -170 430 50 {lab=VDD}
N 430 50 430 190 {lab=VDD}
N 400 -170 430 -170 {lab=VDD}
N 400 50 430 50 {lab=VDD}
N 400 190 430 190 {lab=VDD}
N 0 300 100 300 {lab=VSS}
N 100 300 340 300 {lab=VSS}
N 340 300 360 300 {lab=VSS}
N 360 300 700 300 {lab=VSS}
N 700 300 720 300 {lab=VSS}
N 120 -70 100 -70 {lab=VSS}
N 100 -70 100 300 {lab=VSS}
N 360 50 340 50 {lab=VSS}
N 340 50 340 190 {lab=VSS}
N 360 190 340 190 {lab=VSS}
N 340 190 340 300 {lab=VSS}
N 360 220 360 300 {lab=VSS}
N 700 80 700 120 {lab=VSS}
N 700 120 700 160 {lab=VSS}
N 700 120 720 120 {lab=VSS}
N 700 50 720 50 {lab=VSS}
N 720 50 720 120 {lab=VSS}
N 720 120 720 190 {lab=VSS}
N 700 190 720 190 {lab=VSS}
N 720 190 720 300 {lab=VSS}
N 700 220 700 300 {lab=VSS}
C {devices/iopin.sym} 0 -130 0 1 {name=p1 lab=RBL}
C {devices/ipin.sym} 0 -200 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} 0 -280 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 300 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 -70 0 1 {name=N6 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 50 0 1 {name=N2 L=0.15 W=0.57 nf=1 mult=1 ad="'0.57*0.29'" as="'0.57*0.29'" pd="'2*(0.57+0.29)'" ps="'2*(0.57+0.29)'" nrd="'0.29/0.57'" nrs="'0.29/0.57'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 190 0 1 {name=N1 L=0.15 W=0.57 nf=1 mult=1 ad="'0.57*0.29'" as="'0.57*0.29'" pd="'2*(0.57+0.29)'" ps="'2*(0.57+0.29)'" nrd="'0.29/0.57'" nrs="'0.29/0.57'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 -170 0 1 {name=P1 L=0.15 W=0.64 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd="'0.29/0.64'" nrs="'0.29/0.64'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -170 0 0 {name=P2 L=0.3 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 50 0 0 {name=N3 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 190 0 0 {name=N4 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 240 -40 0 0 {name=l1 lab=Q}
C {devices/lab_pin.sym} 700 -60 0 1 {name=l2 lab=QB}
C {devices/lab_pin.sym} 360 120 0 1 {name=l3 lab=F}
