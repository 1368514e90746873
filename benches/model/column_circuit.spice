* one column of TULSE for the model's block runs: its 16 cells, the calibration cell and the
* drawn array's bitline wire (c_bl_wire). Row 0 and row 16 hold 0, the other rows 1. row_cal
* selects the wordline that rises (0: row 0, 1: row 16), and SAE rises sae_delay after that
* wordline's input, through a kit buffer that also drives the other 15 sense registers and 15 fF of
* wire.

vsupply vdd 0 {vs}
vpre in_pre 0 pwl(0 0 0.3n 0 0.4n {vs})
xbuf_pre in_pre 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
* Both wordlines come through the decoder's own last stage with the array's load: the wire and
* the other 15 columns' cells, which hold 1 against a bitline at the supply. A kit buffer driving
* the one cell started the bitline 20-110 ps early against the core's.
vwl in_wl 0 pwl(0 0 0.6n 0 0.7n {vs*(1-row_cal)})
xbuf_wl in_wl 0 0 vdd vdd pb0 sky130_fd_sc_hd__buf_4
xwln0 pb0 vdd wl_n0 vdd 0 tulse_nand2 wn=0.84 wp=0.84
xwl0 wl_n0 wl0 vdd 0 tulse_inv wn=1 wp=2
cw_wl0 wl0 0 {c_wl_wire}
vwl_cal in_wl_cal 0 pwl(0 0 0.6n 0 0.7n {vs*row_cal})
xbuf_wl_cal in_wl_cal 0 0 vdd vdd pb16 sky130_fd_sc_hd__buf_4
xwln16 pb16 vdd wl_n16 vdd 0 tulse_nand2 wn=0.84 wp=0.84
xwl16 wl_n16 wl16 vdd 0 tulse_inv wn=1 wp=2
cw_wl16 wl16 0 {c_wl_wire}

vbl_other bl_other 0 {vs}
xo0_1 bl_other wl0 vdd vdd 0 tulse_cell
xo0_2 bl_other wl0 vdd vdd 0 tulse_cell
xo0_3 bl_other wl0 vdd vdd 0 tulse_cell
xo0_4 bl_other wl0 vdd vdd 0 tulse_cell
xo0_5 bl_other wl0 vdd vdd 0 tulse_cell
xo0_6 bl_other wl0 vdd vdd 0 tulse_cell
xo0_7 bl_other wl0 vdd vdd 0 tulse_cell
xo0_8 bl_other wl0 vdd vdd 0 tulse_cell
xo0_9 bl_other wl0 vdd vdd 0 tulse_cell
xo0_10 bl_other wl0 vdd vdd 0 tulse_cell
xo0_11 bl_other wl0 vdd vdd 0 tulse_cell
xo0_12 bl_other wl0 vdd vdd 0 tulse_cell
xo0_13 bl_other wl0 vdd vdd 0 tulse_cell
xo0_14 bl_other wl0 vdd vdd 0 tulse_cell
xo0_15 bl_other wl0 vdd vdd 0 tulse_cell
xo16_1 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_2 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_3 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_4 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_5 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_6 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_7 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_8 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_9 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_10 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_11 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_12 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_13 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_14 bl_other wl16 vdd vdd 0 @CALCELL@
xo16_15 bl_other wl16 vdd vdd 0 @CALCELL@
.ic v(xo0_1.q)={vs} v(xo0_1.qb)=0 v(xo0_2.q)={vs} v(xo0_2.qb)=0 v(xo0_3.q)={vs} v(xo0_3.qb)=0 v(xo0_4.q)={vs} v(xo0_4.qb)=0
.ic v(xo0_5.q)={vs} v(xo0_5.qb)=0 v(xo0_6.q)={vs} v(xo0_6.qb)=0 v(xo0_7.q)={vs} v(xo0_7.qb)=0 v(xo0_8.q)={vs} v(xo0_8.qb)=0
.ic v(xo0_9.q)={vs} v(xo0_9.qb)=0 v(xo0_10.q)={vs} v(xo0_10.qb)=0 v(xo0_11.q)={vs} v(xo0_11.qb)=0 v(xo0_12.q)={vs} v(xo0_12.qb)=0
.ic v(xo0_13.q)={vs} v(xo0_13.qb)=0 v(xo0_14.q)={vs} v(xo0_14.qb)=0 v(xo0_15.q)={vs} v(xo0_15.qb)=0
.ic v(xo16_1.q)={vs} v(xo16_1.qb)=0 v(xo16_2.q)={vs} v(xo16_2.qb)=0 v(xo16_3.q)={vs} v(xo16_3.qb)=0 v(xo16_4.q)={vs} v(xo16_4.qb)=0
.ic v(xo16_5.q)={vs} v(xo16_5.qb)=0 v(xo16_6.q)={vs} v(xo16_6.qb)=0 v(xo16_7.q)={vs} v(xo16_7.qb)=0 v(xo16_8.q)={vs} v(xo16_8.qb)=0
.ic v(xo16_9.q)={vs} v(xo16_9.qb)=0 v(xo16_10.q)={vs} v(xo16_10.qb)=0 v(xo16_11.q)={vs} v(xo16_11.qb)=0 v(xo16_12.q)={vs} v(xo16_12.qb)=0
.ic v(xo16_13.q)={vs} v(xo16_13.qb)=0 v(xo16_14.q)={vs} v(xo16_14.qb)=0 v(xo16_15.q)={vs} v(xo16_15.qb)=0
vsae in_sae 0 pwl(0 0 {0.6e-9+sae_delay} 0 {0.7e-9+sae_delay} {vs})
xbuf_sae in_sae 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
vwe we 0 0
vclk clk 0 0
vd d 0 0

xcol bl pre_n we sae clk d q vdd vdd 0 tulse_col
xload clk q 0 0 vdd vdd qload sky130_fd_sc_hd__dfxtp_1
cw_q q 0 10f

xr0 bl wl0 vdd vdd 0 tulse_cell
xr1 bl 0 vdd vdd 0 tulse_cell
xr2 bl 0 vdd vdd 0 tulse_cell
xr3 bl 0 vdd vdd 0 tulse_cell
xr4 bl 0 vdd vdd 0 tulse_cell
xr5 bl 0 vdd vdd 0 tulse_cell
xr6 bl 0 vdd vdd 0 tulse_cell
xr7 bl 0 vdd vdd 0 tulse_cell
xr8 bl 0 vdd vdd 0 tulse_cell
xr9 bl 0 vdd vdd 0 tulse_cell
xr10 bl 0 vdd vdd 0 tulse_cell
xr11 bl 0 vdd vdd 0 tulse_cell
xr12 bl 0 vdd vdd 0 tulse_cell
xr13 bl 0 vdd vdd 0 tulse_cell
xr14 bl 0 vdd vdd 0 tulse_cell
xr15 bl 0 vdd vdd 0 tulse_cell
xr16 bl wl16 vdd vdd 0 @CALCELL@
cw_bl bl 0 {c_bl_wire}

xreg1 sae 0 sq1 vdd 0 tulse_sreg
xreg2 sae 0 sq2 vdd 0 tulse_sreg
xreg3 sae 0 sq3 vdd 0 tulse_sreg
xreg4 sae 0 sq4 vdd 0 tulse_sreg
xreg5 sae 0 sq5 vdd 0 tulse_sreg
xreg6 sae 0 sq6 vdd 0 tulse_sreg
xreg7 sae 0 sq7 vdd 0 tulse_sreg
xreg8 sae 0 sq8 vdd 0 tulse_sreg
xreg9 sae 0 sq9 vdd 0 tulse_sreg
xreg10 sae 0 sq10 vdd 0 tulse_sreg
xreg11 sae 0 sq11 vdd 0 tulse_sreg
xreg12 sae 0 sq12 vdd 0 tulse_sreg
xreg13 sae 0 sq13 vdd 0 tulse_sreg
xreg14 sae 0 sq14 vdd 0 tulse_sreg
xreg15 sae 0 sq15 vdd 0 tulse_sreg
cw_sae sae 0 15f

.ic v(xr0.q)=0 v(xr0.qb)={vs} v(xr16.q)=0 v(xr16.qb)={vs}
.ic v(xr1.q)={vs} v(xr1.qb)=0 v(xr2.q)={vs} v(xr2.qb)=0 v(xr3.q)={vs} v(xr3.qb)=0 v(xr4.q)={vs} v(xr4.qb)=0
.ic v(xr5.q)={vs} v(xr5.qb)=0 v(xr6.q)={vs} v(xr6.qb)=0 v(xr7.q)={vs} v(xr7.qb)=0 v(xr8.q)={vs} v(xr8.qb)=0
.ic v(xr9.q)={vs} v(xr9.qb)=0 v(xr10.q)={vs} v(xr10.qb)=0 v(xr11.q)={vs} v(xr11.qb)=0 v(xr12.q)={vs} v(xr12.qb)=0
.ic v(xr13.q)={vs} v(xr13.qb)=0 v(xr14.q)={vs} v(xr14.qb)=0 v(xr15.q)={vs} v(xr15.qb)=0
* The register of a normal row's read holds a 1 from the read before, the worst case, so Q falls
* for the read of 0. In calibration every read of 0 follows one, so the register already holds
* the 0 and a late SAE shows as Q rising. The held 0 shortens the capture by about 40 ps at ss.
.ic v(xcol.xsense.s)={vs*(1-row_cal)}
