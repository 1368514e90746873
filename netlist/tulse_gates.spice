* tulse_gates: static gates and dummy wordline loads for the control and decoder

* PMOS are hvt throughout, since most of them are off in standby somewhere
.subckt tulse_inv A Y VDD VSS wn=0.42 wp=0.84 len_n=0.15 len_p=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt L={len_p} W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice wn for hvt
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 L={len_n} W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tulse_inv

* A is nearest the output, so put the late input there
.subckt tulse_nand2 A B Y VDD VSS wn=0.84 wp=0.84
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A x VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ twice the inverter for the stack
xnb x B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tulse_nand2

.subckt tulse_nand3 A B C Y VDD VSS wn=0.84 wp=0.84
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A x1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb x1 B x2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc x2 C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tulse_nand3

.subckt tulse_nand4 A B C D Y VDD VSS wn=1.26 wp=0.84
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpd Y D VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A x1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ three times the inverter for the stack
xnb x1 B x2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc x2 C x3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd x3 D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tulse_nand4

.subckt tulse_nor2 A B Y VDD VSS wn=0.42 wp=1.68
xpa Y A x VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ four times wn, series hvt
xpb x B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tulse_nor2

.subckt tulse_nor3 A B C Y VDD VSS wn=0.42 wp=2.0
xpa Y A x1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb x1 B x2 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc x2 C VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tulse_nor3

* one wordline's access gates (16 cells)
.subckt tulse_wl_load WL VSS
xn0 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell access N6
xn1 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn8 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn9 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn10 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn11 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn13 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn14 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn15 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tulse_wl_load

* one WWL's footer gates (16 cells)
.subckt tulse_wwl_load WWL VSS
xn0 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cell footer N1
xn1 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn6 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn7 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn8 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn9 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn10 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn11 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn12 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn13 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn14 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn15 VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tulse_wwl_load
