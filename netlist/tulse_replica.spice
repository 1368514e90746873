* tulse_replica: replica bitline, code-switched replica cells, detector and SAE driver
.subckt tulse_replica RWL CODE0 CODE1 CODE2 SAE VDD VSS

* RBL precharge, on while RWL is low
* RWL leads the bitlines' PRE_N in a read, so the replica keeps its own precharge.
xpre RBL RWL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores the load in a few ns at ss

* wordline gating, one NAND and inverter per group so that every group sees the same delay
* N0 group (always on) through a NAND with its second input tied high
xg0n1 g0b RWL VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off in standby
xg0n2 g0b VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the code NANDs
xg0n3 g0b RWL g0s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xg0n4 g0s VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg0i1 RWL0 g0b VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six cell gates; each group about 0.3 um of PMOS a gate, so the groups rise alike
xg0i2 RWL0 g0b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* group of one, CODE0
xg1n1 g1b RWL VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1n2 g1b CODE0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while the code bit is set
xg1n3 g1b RWL g1s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1n4 g1s CODE0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1i1 RWL1 g1b VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one cell gate
xg1i2 RWL1 g1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* group of two, CODE1
xg2n1 g2b RWL VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2n2 g2b CODE1 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2n3 g2b RWL g2s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2n4 g2s CODE1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2i1 RWL2 g2b VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ two cell gates
xg2i2 RWL2 g2b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* group of four, CODE2
xg4n1 g4b RWL VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg4n2 g4b CODE2 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg4n3 g4b RWL g4s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg4n4 g4s CODE2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg4i1 RWL4 g4b VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ four cell gates
xg4i2 RWL4 g4b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86

* replica cells: N0 = 6 always on, then 1, 2 and 4 by code
xn0a RBL RWL0 VDD VSS tulse_rcell
xn0b RBL RWL0 VDD VSS tulse_rcell
xn0c RBL RWL0 VDD VSS tulse_rcell
xn0d RBL RWL0 VDD VSS tulse_rcell
xn0e RBL RWL0 VDD VSS tulse_rcell
xn0f RBL RWL0 VDD VSS tulse_rcell
xc1a RBL RWL1 VDD VSS tulse_rcell
xc2a RBL RWL2 VDD VSS tulse_rcell
xc2b RBL RWL2 VDD VSS tulse_rcell
xc4a RBL RWL4 VDD VSS tulse_rcell
xc4b RBL RWL4 VDD VSS tulse_rcell
xc4c RBL RWL4 VDD VSS tulse_rcell
xc4d RBL RWL4 VDD VSS tulse_rcell

* load cells, off, as the bitline's unselected cells
xl0 RBL VSS VDD VSS tulse_rcell
xl1 RBL VSS VDD VSS tulse_rcell
xl2 RBL VSS VDD VSS tulse_rcell
xl3 RBL VSS VDD VSS tulse_rcell

* load capacitor, sets C_RBL/C_BL
xcload RBL VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ C_RBL/C_BL sets rho

* detector, the column's own skewed inverter
xdetect RBL DET VDD VSS tulse_senseinv

* SAE = RWL and DET
xs1 saeb RWL VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 saeb DET VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3 saeb DET sae_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ DET last, nearest the output
xs4 sae_s RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs5 SAE saeb VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 sense registers and wire
xs6 SAE saeb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tulse_replica
