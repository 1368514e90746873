* one column of TULSE for the model's block runs: its 16 cells, the calibration cell and the
* drawn array's bitline wire (c_bl_wire). Row 0 and row 16 hold 0, the other rows 1. row_cal
* selects the wordline that rises (0: row 0, 1: row 16), and SAE rises sae_delay after it, through
* a kit buffer that also drives the other 15 sense registers and 15 fF of wire.

vsupply vdd 0 {vs}
vpre in_pre 0 pwl(0 0 0.3n 0 0.4n {vs})
xbuf_pre in_pre 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
vwl in_wl 0 pwl(0 0 0.6n 0 0.7n {vs*(1-row_cal)})
xbuf_wl in_wl 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_4
vwl_cal in_wl_cal 0 pwl(0 0 0.6n 0 0.7n {vs*row_cal})
xbuf_wl_cal in_wl_cal 0 0 vdd vdd wl16 sky130_fd_sc_hd__buf_4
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
* sense register output 0, so Q starts at 1 and falls for the read of 0
.ic v(xcol.xsense.s)={vs}
