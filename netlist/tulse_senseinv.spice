* tulse_senseinv: skewed inverter that senses the bitline

.subckt tulse_senseinv IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide to raise the trip, off in standby
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, small gate on the bitline
.ends tulse_senseinv
