* tulse_rowdec: two 2:4 NAND predecoders, 17 wordline drivers and 17 WWL stages
.subckt tulse_rowdec A0 A1 A2 A3 CALSEL WLEN WE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16
+ VDD VDDA VSS

* address polarities
xan0 A0 an0 VDD VSS tulse_inv wn=0.42 wp=0.84 $ four gate loads
xap0 an0 ap0 VDD VSS tulse_inv wn=0.42 wp=0.84
xan1 A1 an1 VDD VSS tulse_inv wn=0.42 wp=0.84
xap1 an1 ap1 VDD VSS tulse_inv wn=0.42 wp=0.84
xan2 A2 an2 VDD VSS tulse_inv wn=0.42 wp=0.84
xap2 an2 ap2 VDD VSS tulse_inv wn=0.42 wp=0.84
xan3 A3 an3 VDD VSS tulse_inv wn=0.42 wp=0.84
xap3 an3 ap3 VDD VSS tulse_inv wn=0.42 wp=0.84
xcaln CALSEL calsel_n VDD VSS tulse_inv wn=0.42 wp=0.84

* low predecode, A1 A0, blocked by CALSEL
xpan0 an1 an0 calsel_n pa_n0 VDD VSS tulse_nand3 wn=0.84 wp=0.84 $ stack of three
xpa0 pa_n0 pa0 VDD VSS tulse_inv wn=1 wp=2 $ eight row gates
cw_pa0 pa0 VSS 5f
xpan1 an1 ap0 calsel_n pa_n1 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpa1 pa_n1 pa1 VDD VSS tulse_inv wn=1 wp=2
cw_pa1 pa1 VSS 5f
xpan2 ap1 an0 calsel_n pa_n2 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpa2 pa_n2 pa2 VDD VSS tulse_inv wn=1 wp=2
cw_pa2 pa2 VSS 5f
xpan3 ap1 ap0 calsel_n pa_n3 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpa3 pa_n3 pa3 VDD VSS tulse_inv wn=1 wp=2
cw_pa3 pa3 VSS 5f

* high predecode, A3 A2, gated by WLEN for WL and by WE for WWL
* The enables sit on the top of the stack: they arrive last, and the address has settled under them.
xpbn0 WLEN an2 an3 pb_n0 VDD VSS tulse_nand3 wn=0.84 wp=0.84 $ copied in the control's dummy paths
xpb0 pb_n0 pb0 VDD VSS tulse_inv wn=0.84 wp=1.68 $ four row gates
cw_pb0 pb0 VSS 5f
xpwn0 WE an2 an3 pw_n0 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpw0 pw_n0 pw0 VDD VSS tulse_inv wn=1 wp=2 $ four WWL stages
cw_pw0 pw0 VSS 5f
xpbn1 WLEN ap2 an3 pb_n1 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpb1 pb_n1 pb1 VDD VSS tulse_inv wn=0.84 wp=1.68
cw_pb1 pb1 VSS 5f
xpwn1 WE ap2 an3 pw_n1 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpw1 pw_n1 pw1 VDD VSS tulse_inv wn=1 wp=2
cw_pw1 pw1 VSS 5f
xpbn2 WLEN an2 ap3 pb_n2 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpb2 pb_n2 pb2 VDD VSS tulse_inv wn=0.84 wp=1.68
cw_pb2 pb2 VSS 5f
xpwn2 WE an2 ap3 pw_n2 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpw2 pw_n2 pw2 VDD VSS tulse_inv wn=1 wp=2
cw_pw2 pw2 VSS 5f
xpbn3 WLEN ap2 ap3 pb_n3 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpb3 pb_n3 pb3 VDD VSS tulse_inv wn=0.84 wp=1.68
cw_pb3 pb3 VSS 5f
xpwn3 WE ap2 ap3 pw_n3 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpw3 pw_n3 pw3 VDD VSS tulse_inv wn=1 wp=2
cw_pw3 pw3 VSS 5f

* calibration row, selected by CALSEL alone through the same stages
xpbn16 WLEN VDD CALSEL pb_n16 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpb16 pb_n16 pb16 VDD VSS tulse_inv wn=0.84 wp=1.68
xpbl1 pb16 VSS pbl1 VDD VSS tulse_nand2 wn=0.84 wp=0.84 $ loads as the other lines, so row 16 keeps the normal rows' timing
xpbl2 pb16 VSS pbl2 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xpbl3 pb16 VSS pbl3 VDD VSS tulse_nand2 wn=0.84 wp=0.84
cw_pb16 pb16 VSS 5f
xpwn16 WE VDD CALSEL pw_n16 VDD VSS tulse_nand3 wn=0.84 wp=0.84
xpw16 pw_n16 pw16 VDD VSS tulse_inv wn=1 wp=2
xpwl1 pw16 VSS pwl1 VDD VSS tulse_nand2 wn=1.5 wp=1.5 $ loads as the other lines
xpwl2 pw16 VSS pwl2 VDD VSS tulse_nand2 wn=1.5 wp=1.5
xpwl3 pw16 VSS pwl3 VDD VSS tulse_nand2 wn=1.5 wp=1.5
cw_pw16 pw16 VSS 5f

* wordline drivers
xwln0 pb0 pa0 wl_n0 VDD VSS tulse_nand2 wn=0.84 wp=0.84 $ drives the 3 um driver
xwl0 wl_n0 WL0 VDD VSS tulse_inv wn=1 wp=2 $ 16 access gates and 8 fF, about 25 fF
xwln1 pb0 pa1 wl_n1 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl1 wl_n1 WL1 VDD VSS tulse_inv wn=1 wp=2
xwln2 pb0 pa2 wl_n2 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl2 wl_n2 WL2 VDD VSS tulse_inv wn=1 wp=2
xwln3 pb0 pa3 wl_n3 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl3 wl_n3 WL3 VDD VSS tulse_inv wn=1 wp=2
xwln4 pb1 pa0 wl_n4 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl4 wl_n4 WL4 VDD VSS tulse_inv wn=1 wp=2
xwln5 pb1 pa1 wl_n5 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl5 wl_n5 WL5 VDD VSS tulse_inv wn=1 wp=2
xwln6 pb1 pa2 wl_n6 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl6 wl_n6 WL6 VDD VSS tulse_inv wn=1 wp=2
xwln7 pb1 pa3 wl_n7 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl7 wl_n7 WL7 VDD VSS tulse_inv wn=1 wp=2
xwln8 pb2 pa0 wl_n8 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl8 wl_n8 WL8 VDD VSS tulse_inv wn=1 wp=2
xwln9 pb2 pa1 wl_n9 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl9 wl_n9 WL9 VDD VSS tulse_inv wn=1 wp=2
xwln10 pb2 pa2 wl_n10 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl10 wl_n10 WL10 VDD VSS tulse_inv wn=1 wp=2
xwln11 pb2 pa3 wl_n11 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl11 wl_n11 WL11 VDD VSS tulse_inv wn=1 wp=2
xwln12 pb3 pa0 wl_n12 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl12 wl_n12 WL12 VDD VSS tulse_inv wn=1 wp=2
xwln13 pb3 pa1 wl_n13 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl13 wl_n13 WL13 VDD VSS tulse_inv wn=1 wp=2
xwln14 pb3 pa2 wl_n14 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl14 wl_n14 WL14 VDD VSS tulse_inv wn=1 wp=2
xwln15 pb3 pa3 wl_n15 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl15 wl_n15 WL15 VDD VSS tulse_inv wn=1 wp=2
xwln16 pb16 VDD wl_n16 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xwl16 wl_n16 WL16 VDD VSS tulse_inv wn=1 wp=2

* WWL output stages on VDDA, resting high
* The NMOS stack is off in standby and counts against the array's leakage, so it stays two high and narrow.
xwwl0 pw0 pa0 WWL0 VDDA VSS tulse_nand2 wn=1.5 wp=1.5 $ 16 footers, drains and 8 fF, about 40 fF
xwwl1 pw0 pa1 WWL1 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl2 pw0 pa2 WWL2 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl3 pw0 pa3 WWL3 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl4 pw1 pa0 WWL4 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl5 pw1 pa1 WWL5 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl6 pw1 pa2 WWL6 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl7 pw1 pa3 WWL7 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl8 pw2 pa0 WWL8 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl9 pw2 pa1 WWL9 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl10 pw2 pa2 WWL10 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl11 pw2 pa3 WWL11 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl12 pw3 pa0 WWL12 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl13 pw3 pa1 WWL13 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl14 pw3 pa2 WWL14 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl15 pw3 pa3 WWL15 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
xwwl16 pw16 VDD WWL16 VDDA VSS tulse_nand2 wn=1.5 wp=1.5
.ends tulse_rowdec
