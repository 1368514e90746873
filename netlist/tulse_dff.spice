* tulse_dff: static master-slave register, captures on the CLK rising edge

.subckt tulse_dff CLK D Q VDD VSS

* local clock
XPC0 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small CLK load
XNC0 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small CLK load
XPC1 CK CKB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates
XNC1 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* master, open while CLK is low
XNA MD CKB D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XPA MD CK D VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XPM M MD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt half as strong
XNM M MD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPMF1 MF1 M VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XPMF2 MD CKB MF1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XNMF2 MD CK MF2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XNMF1 MF2 M VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* slave, open while CLK is high
XNB S CK M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XPB S CKB M VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XPS SD S VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt half as strong
XNS SD S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPSF1 SF1 SD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XPSF2 S CK SF1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XNSF2 S CKB SF2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XNSF1 SF2 SD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* output, Q is the complement of S
XPQ Q S VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives a few gates and wire
XNQ Q S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a few gates and wire

.ends tulse_dff
