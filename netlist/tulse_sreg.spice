* tulse_sreg: sense register, a master-slave flip-flop whose slave opens only after the master has closed

.subckt tulse_sreg CLK D Q VDD VSS

* local clock, as tulse_dff
XPC0 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small SAE load
XNC0 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small SAE load
XPC1 CK CKB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates
XNC1 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* slave clock, open only while both CLK and CK are high
* The slave opens one gate after CK has shut the master and turned its keeper on, so a held value
* reaches M only once the master is shut. It shuts on CLK's fall, as early as the master opens.
XPL1 SCKB CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum SAE load
XPL2 SCKB CK VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNL1 SCKB CK NL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ last to switch, nearest the output
XNL2 NL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPL3 SCK SCKB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as CK's driver
XNL3 SCK SCKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* master, open while SAE is low
* The master inverter is 1.5 times tulse_dff's, to charge the wider slave gates; MD's extra gate
* load delays the capture of a 0 by about 5 ps at ss.
XNA MD CKB D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XPA MD CK D VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XPM M MD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives S through the slave gates
XNM M MD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the hvt PMOS
XPMF1 MF1 M VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XPMF2 MD CKB MF1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XNMF2 MD CK MF2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XNMF1 MF2 M VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* slave, open while SCK is high
* A read of 1 passes a high level to S, mostly through the hvt PMOS, which at minimum width took
* 0.25 ns after its clock at ss.
XNB S SCK M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, pulls S low
XPB S SCKB M VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times minimum, pulls S high
XPS SD S VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt half as strong
XNS SD S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPSF1 SF1 SD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XPSF2 S SCK SF1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XNSF2 S SCKB SF2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XNSF1 SF2 SD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* output, Q is the complement of S
XPQ Q S VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ only the Q driver's gates, light on S
XNQ Q S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only the Q driver's gates

.ends tulse_sreg
