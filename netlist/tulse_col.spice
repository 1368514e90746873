* tulse_col: one bitline column with precharge, write driver and sense

.subckt tulse_col BL PRE_N WE SAE CLK D Q VDD VDDA VSS

* precharge
XPRE BL PRE_N VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in standby, restores BL in under 1 ns at ss

* data register
XDATA CLK D DR VDD VSS tulse_dff

* write enable, falling edge stretched
* The drivers hold BL until the decoder has raised WWL, so WE's fall reaches
* them only after this chain (0.6 ns at ff, 1.3 ns at ss). Its PMOS are plain
* pfet_01v8 at L 0.5, which leak no more than hvt; an hvt PMOS this long
* hardly switches at ss.
XPD1 WD1 WE VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XND1 WD1 WE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XPD2 WD2 WD1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XND2 WD2 WD1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XPD3 WD3 WD2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XND3 WD3 WD2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XPD4 WED WD3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XND4 WED WD3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay

* ENB = WE nor WED
XPE1 EA WE VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XPE2 ENB WED EA VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XNE1 ENB WE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNE2 ENB WED VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPE3 EN ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt twice the NMOS
XNE3 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pull-up gate, PUG = EN nand DR
XPU1 PUG EN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt twice the NMOS
XPU2 PUG DR VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt twice the NMOS
XNU1 PUG EN UA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XNU2 UA DR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair

* pull-down gate, PDG = ENB nor DR
XPL1 LA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
XPL2 PDG DR LA VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
XNL1 PDG ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNL2 PDG DR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* write driver
XPW BL PUG VDDA VDDA sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in standby, raises BL and Q together
XNW BL PDG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls BL through the cell quickly

* sense and capture
XTRIP BL SO VDD VSS tulse_senseinv
XSENSE SAE SO RQ VDD VSS tulse_sreg

* Q driver
XPQ Q RQ VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dfxtp_1 pin and 10 fF of wire
XNQ Q RQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dfxtp_1 pin and 10 fF of wire

.ends tulse_col
