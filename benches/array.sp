Far reads of the array into its own bitlines, each bitline loaded by its column

.include $ROOT/netlist/tulse_array.spice
.include $ROOT/build/cells/tulse_cell.spice
.include $ROOT/build/cells/tulse_ccell.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_dff.spice
.include $ROOT/netlist/tulse_sreg.spice
.include $ROOT/netlist/tulse_senseinv.spice

* supplies
vsupply vdd 0 {vdd}
vsupply_array vdda 0 {vdd}

* precharge, calibration row read, precharge, row 15 read
vpre in_pre 0 pwl(0 0 0.2n 0 0.25n {vdd} 2.6n {vdd} 2.65n 0 3.6n 0 3.65n {vdd})
xbuf_pre in_pre 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
vwl16 in_wl16 0 pwl(0 0 0.5n 0 0.55n {vdd} 2.4n {vdd} 2.45n 0)
xbuf_wl16 in_wl16 0 0 vdd vdd wl16 sky130_fd_sc_hd__buf_4
vwl15 in_wl15 0 pwl(0 0 3.9n 0 3.95n {vdd})
xbuf_wl15 in_wl15 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_4

* array with rows 0-14 off and every WWL high (hold)
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 wl16
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda 0 tulse_array

* columns, idle but for the precharge
xcol0 bl0 pre_n 0 0 0 0 q0 vdd vdda 0 tulse_col
xcol1 bl1 pre_n 0 0 0 0 q1 vdd vdda 0 tulse_col
xcol2 bl2 pre_n 0 0 0 0 q2 vdd vdda 0 tulse_col
xcol3 bl3 pre_n 0 0 0 0 q3 vdd vdda 0 tulse_col
xcol4 bl4 pre_n 0 0 0 0 q4 vdd vdda 0 tulse_col
xcol5 bl5 pre_n 0 0 0 0 q5 vdd vdda 0 tulse_col
xcol6 bl6 pre_n 0 0 0 0 q6 vdd vdda 0 tulse_col
xcol7 bl7 pre_n 0 0 0 0 q7 vdd vdda 0 tulse_col
xcol8 bl8 pre_n 0 0 0 0 q8 vdd vdda 0 tulse_col
xcol9 bl9 pre_n 0 0 0 0 q9 vdd vdda 0 tulse_col
xcol10 bl10 pre_n 0 0 0 0 q10 vdd vdda 0 tulse_col
xcol11 bl11 pre_n 0 0 0 0 q11 vdd vdda 0 tulse_col
xcol12 bl12 pre_n 0 0 0 0 q12 vdd vdda 0 tulse_col
xcol13 bl13 pre_n 0 0 0 0 q13 vdd vdda 0 tulse_col
xcol14 bl14 pre_n 0 0 0 0 q14 vdd vdda 0 tulse_col
xcol15 bl15 pre_n 0 0 0 0 q15 vdd vdda 0 tulse_col

* each Q drives a kit flop and wire
xload0 0 q0 0 0 vdd vdd qload0 sky130_fd_sc_hd__dfxtp_1
cw_q0 q0 0 10f
xload1 0 q1 0 0 vdd vdd qload1 sky130_fd_sc_hd__dfxtp_1
cw_q1 q1 0 10f
xload2 0 q2 0 0 vdd vdd qload2 sky130_fd_sc_hd__dfxtp_1
cw_q2 q2 0 10f
xload3 0 q3 0 0 vdd vdd qload3 sky130_fd_sc_hd__dfxtp_1
cw_q3 q3 0 10f
xload4 0 q4 0 0 vdd vdd qload4 sky130_fd_sc_hd__dfxtp_1
cw_q4 q4 0 10f
xload5 0 q5 0 0 vdd vdd qload5 sky130_fd_sc_hd__dfxtp_1
cw_q5 q5 0 10f
xload6 0 q6 0 0 vdd vdd qload6 sky130_fd_sc_hd__dfxtp_1
cw_q6 q6 0 10f
xload7 0 q7 0 0 vdd vdd qload7 sky130_fd_sc_hd__dfxtp_1
cw_q7 q7 0 10f
xload8 0 q8 0 0 vdd vdd qload8 sky130_fd_sc_hd__dfxtp_1
cw_q8 q8 0 10f
xload9 0 q9 0 0 vdd vdd qload9 sky130_fd_sc_hd__dfxtp_1
cw_q9 q9 0 10f
xload10 0 q10 0 0 vdd vdd qload10 sky130_fd_sc_hd__dfxtp_1
cw_q10 q10 0 10f
xload11 0 q11 0 0 vdd vdd qload11 sky130_fd_sc_hd__dfxtp_1
cw_q11 q11 0 10f
xload12 0 q12 0 0 vdd vdd qload12 sky130_fd_sc_hd__dfxtp_1
cw_q12 q12 0 10f
xload13 0 q13 0 0 vdd vdd qload13 sky130_fd_sc_hd__dfxtp_1
cw_q13 q13 0 10f
xload14 0 q14 0 0 vdd vdd qload14 sky130_fd_sc_hd__dfxtp_1
cw_q14 q14 0 10f
xload15 0 q15 0 0 vdd vdd qload15 sky130_fd_sc_hd__dfxtp_1
cw_q15 q15 0 10f

* sense trip
* A copy of the sense inverter with its output tied to its input settles where the two are equal.
xtrip trip trip vdd 0 tulse_senseinv

* cell data
* The calibration row holds 0 in the even columns and row 15 in the odd ones, so the neighbours
* of a falling bitline stay high. Every other cell holds 1. signoff renames these nodes on the
* extracted array (xr16c0.q becomes xr16c0_q).
.ic v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0 v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0 v(xarray.xr0c2.q)={vdd} v(xarray.xr0c2.qb)=0 v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)=0
+ v(xarray.xr0c4.q)={vdd} v(xarray.xr0c4.qb)=0 v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0 v(xarray.xr0c6.q)={vdd} v(xarray.xr0c6.qb)=0 v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0
+ v(xarray.xr0c8.q)={vdd} v(xarray.xr0c8.qb)=0 v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)=0 v(xarray.xr0c10.q)={vdd} v(xarray.xr0c10.qb)=0 v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)=0
+ v(xarray.xr0c12.q)={vdd} v(xarray.xr0c12.qb)=0 v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)=0 v(xarray.xr0c14.q)={vdd} v(xarray.xr0c14.qb)=0 v(xarray.xr0c15.q)={vdd} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c0.qb)=0 v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0 v(xarray.xr1c2.q)={vdd} v(xarray.xr1c2.qb)=0 v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0
+ v(xarray.xr1c4.q)={vdd} v(xarray.xr1c4.qb)=0 v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0 v(xarray.xr1c6.q)={vdd} v(xarray.xr1c6.qb)=0 v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0
+ v(xarray.xr1c8.q)={vdd} v(xarray.xr1c8.qb)=0 v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)=0 v(xarray.xr1c10.q)={vdd} v(xarray.xr1c10.qb)=0 v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)=0
+ v(xarray.xr1c12.q)={vdd} v(xarray.xr1c12.qb)=0 v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)=0 v(xarray.xr1c14.q)={vdd} v(xarray.xr1c14.qb)=0 v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)=0 v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)=0 v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)=0 v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)=0
+ v(xarray.xr2c4.q)={vdd} v(xarray.xr2c4.qb)=0 v(xarray.xr2c5.q)={vdd} v(xarray.xr2c5.qb)=0 v(xarray.xr2c6.q)={vdd} v(xarray.xr2c6.qb)=0 v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)=0
+ v(xarray.xr2c8.q)={vdd} v(xarray.xr2c8.qb)=0 v(xarray.xr2c9.q)={vdd} v(xarray.xr2c9.qb)=0 v(xarray.xr2c10.q)={vdd} v(xarray.xr2c10.qb)=0 v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)=0
+ v(xarray.xr2c12.q)={vdd} v(xarray.xr2c12.qb)=0 v(xarray.xr2c13.q)={vdd} v(xarray.xr2c13.qb)=0 v(xarray.xr2c14.q)={vdd} v(xarray.xr2c14.qb)=0 v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c0.qb)=0 v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0 v(xarray.xr3c2.q)={vdd} v(xarray.xr3c2.qb)=0 v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0
+ v(xarray.xr3c4.q)={vdd} v(xarray.xr3c4.qb)=0 v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0 v(xarray.xr3c6.q)={vdd} v(xarray.xr3c6.qb)=0 v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0
+ v(xarray.xr3c8.q)={vdd} v(xarray.xr3c8.qb)=0 v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)=0 v(xarray.xr3c10.q)={vdd} v(xarray.xr3c10.qb)=0 v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)=0
+ v(xarray.xr3c12.q)={vdd} v(xarray.xr3c12.qb)=0 v(xarray.xr3c13.q)={vdd} v(xarray.xr3c13.qb)=0 v(xarray.xr3c14.q)={vdd} v(xarray.xr3c14.qb)=0 v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)=0 v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)=0 v(xarray.xr4c2.q)={vdd} v(xarray.xr4c2.qb)=0 v(xarray.xr4c3.q)={vdd} v(xarray.xr4c3.qb)=0
+ v(xarray.xr4c4.q)={vdd} v(xarray.xr4c4.qb)=0 v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)=0 v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)=0 v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)=0
+ v(xarray.xr4c8.q)={vdd} v(xarray.xr4c8.qb)=0 v(xarray.xr4c9.q)={vdd} v(xarray.xr4c9.qb)=0 v(xarray.xr4c10.q)={vdd} v(xarray.xr4c10.qb)=0 v(xarray.xr4c11.q)={vdd} v(xarray.xr4c11.qb)=0
+ v(xarray.xr4c12.q)={vdd} v(xarray.xr4c12.qb)=0 v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)=0 v(xarray.xr4c14.q)={vdd} v(xarray.xr4c14.qb)=0 v(xarray.xr4c15.q)={vdd} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0 v(xarray.xr5c2.q)={vdd} v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0
+ v(xarray.xr5c4.q)={vdd} v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0 v(xarray.xr5c6.q)={vdd} v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0
+ v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0 v(xarray.xr5c10.q)={vdd} v(xarray.xr5c10.qb)=0 v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0
+ v(xarray.xr5c12.q)={vdd} v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0 v(xarray.xr5c14.q)={vdd} v(xarray.xr5c14.qb)=0 v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)={vdd} v(xarray.xr6c0.qb)=0 v(xarray.xr6c1.q)={vdd} v(xarray.xr6c1.qb)=0 v(xarray.xr6c2.q)={vdd} v(xarray.xr6c2.qb)=0 v(xarray.xr6c3.q)={vdd} v(xarray.xr6c3.qb)=0
+ v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)=0 v(xarray.xr6c5.q)={vdd} v(xarray.xr6c5.qb)=0 v(xarray.xr6c6.q)={vdd} v(xarray.xr6c6.qb)=0 v(xarray.xr6c7.q)={vdd} v(xarray.xr6c7.qb)=0
+ v(xarray.xr6c8.q)={vdd} v(xarray.xr6c8.qb)=0 v(xarray.xr6c9.q)={vdd} v(xarray.xr6c9.qb)=0 v(xarray.xr6c10.q)={vdd} v(xarray.xr6c10.qb)=0 v(xarray.xr6c11.q)={vdd} v(xarray.xr6c11.qb)=0
+ v(xarray.xr6c12.q)={vdd} v(xarray.xr6c12.qb)=0 v(xarray.xr6c13.q)={vdd} v(xarray.xr6c13.qb)=0 v(xarray.xr6c14.q)={vdd} v(xarray.xr6c14.qb)=0 v(xarray.xr6c15.q)={vdd} v(xarray.xr6c15.qb)=0
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c0.qb)=0 v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)=0 v(xarray.xr7c2.q)={vdd} v(xarray.xr7c2.qb)=0 v(xarray.xr7c3.q)={vdd} v(xarray.xr7c3.qb)=0
+ v(xarray.xr7c4.q)={vdd} v(xarray.xr7c4.qb)=0 v(xarray.xr7c5.q)={vdd} v(xarray.xr7c5.qb)=0 v(xarray.xr7c6.q)={vdd} v(xarray.xr7c6.qb)=0 v(xarray.xr7c7.q)={vdd} v(xarray.xr7c7.qb)=0
+ v(xarray.xr7c8.q)={vdd} v(xarray.xr7c8.qb)=0 v(xarray.xr7c9.q)={vdd} v(xarray.xr7c9.qb)=0 v(xarray.xr7c10.q)={vdd} v(xarray.xr7c10.qb)=0 v(xarray.xr7c11.q)={vdd} v(xarray.xr7c11.qb)=0
+ v(xarray.xr7c12.q)={vdd} v(xarray.xr7c12.qb)=0 v(xarray.xr7c13.q)={vdd} v(xarray.xr7c13.qb)=0 v(xarray.xr7c14.q)={vdd} v(xarray.xr7c14.qb)=0 v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)=0 v(xarray.xr8c1.q)={vdd} v(xarray.xr8c1.qb)=0 v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)=0 v(xarray.xr8c3.q)={vdd} v(xarray.xr8c3.qb)=0
+ v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)=0 v(xarray.xr8c5.q)={vdd} v(xarray.xr8c5.qb)=0 v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)=0 v(xarray.xr8c7.q)={vdd} v(xarray.xr8c7.qb)=0
+ v(xarray.xr8c8.q)={vdd} v(xarray.xr8c8.qb)=0 v(xarray.xr8c9.q)={vdd} v(xarray.xr8c9.qb)=0 v(xarray.xr8c10.q)={vdd} v(xarray.xr8c10.qb)=0 v(xarray.xr8c11.q)={vdd} v(xarray.xr8c11.qb)=0
+ v(xarray.xr8c12.q)={vdd} v(xarray.xr8c12.qb)=0 v(xarray.xr8c13.q)={vdd} v(xarray.xr8c13.qb)=0 v(xarray.xr8c14.q)={vdd} v(xarray.xr8c14.qb)=0 v(xarray.xr8c15.q)={vdd} v(xarray.xr8c15.qb)=0
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c0.qb)=0 v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0 v(xarray.xr9c2.q)={vdd} v(xarray.xr9c2.qb)=0 v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0
+ v(xarray.xr9c4.q)={vdd} v(xarray.xr9c4.qb)=0 v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0 v(xarray.xr9c6.q)={vdd} v(xarray.xr9c6.qb)=0 v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0
+ v(xarray.xr9c8.q)={vdd} v(xarray.xr9c8.qb)=0 v(xarray.xr9c9.q)={vdd} v(xarray.xr9c9.qb)=0 v(xarray.xr9c10.q)={vdd} v(xarray.xr9c10.qb)=0 v(xarray.xr9c11.q)={vdd} v(xarray.xr9c11.qb)=0
+ v(xarray.xr9c12.q)={vdd} v(xarray.xr9c12.qb)=0 v(xarray.xr9c13.q)={vdd} v(xarray.xr9c13.qb)=0 v(xarray.xr9c14.q)={vdd} v(xarray.xr9c14.qb)=0 v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0 v(xarray.xr10c1.q)={vdd} v(xarray.xr10c1.qb)=0 v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0 v(xarray.xr10c3.q)={vdd} v(xarray.xr10c3.qb)=0
+ v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0 v(xarray.xr10c5.q)={vdd} v(xarray.xr10c5.qb)=0 v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0 v(xarray.xr10c7.q)={vdd} v(xarray.xr10c7.qb)=0
+ v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)=0 v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)=0 v(xarray.xr10c10.q)={vdd} v(xarray.xr10c10.qb)=0 v(xarray.xr10c11.q)={vdd} v(xarray.xr10c11.qb)=0
+ v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)=0 v(xarray.xr10c13.q)={vdd} v(xarray.xr10c13.qb)=0 v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)=0 v(xarray.xr10c15.q)={vdd} v(xarray.xr10c15.qb)=0
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c0.qb)=0 v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0 v(xarray.xr11c2.q)={vdd} v(xarray.xr11c2.qb)=0 v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0
+ v(xarray.xr11c4.q)={vdd} v(xarray.xr11c4.qb)=0 v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0 v(xarray.xr11c6.q)={vdd} v(xarray.xr11c6.qb)=0 v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0
+ v(xarray.xr11c8.q)={vdd} v(xarray.xr11c8.qb)=0 v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)=0 v(xarray.xr11c10.q)={vdd} v(xarray.xr11c10.qb)=0 v(xarray.xr11c11.q)={vdd} v(xarray.xr11c11.qb)=0
+ v(xarray.xr11c12.q)={vdd} v(xarray.xr11c12.qb)=0 v(xarray.xr11c13.q)={vdd} v(xarray.xr11c13.qb)=0 v(xarray.xr11c14.q)={vdd} v(xarray.xr11c14.qb)=0 v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)=0 v(xarray.xr12c1.q)={vdd} v(xarray.xr12c1.qb)=0 v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)=0 v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)=0
+ v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)=0 v(xarray.xr12c5.q)={vdd} v(xarray.xr12c5.qb)=0 v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)=0 v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)=0
+ v(xarray.xr12c8.q)={vdd} v(xarray.xr12c8.qb)=0 v(xarray.xr12c9.q)={vdd} v(xarray.xr12c9.qb)=0 v(xarray.xr12c10.q)={vdd} v(xarray.xr12c10.qb)=0 v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)=0
+ v(xarray.xr12c12.q)={vdd} v(xarray.xr12c12.qb)=0 v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)=0 v(xarray.xr12c14.q)={vdd} v(xarray.xr12c14.qb)=0 v(xarray.xr12c15.q)={vdd} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c0.qb)=0 v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0 v(xarray.xr13c2.q)={vdd} v(xarray.xr13c2.qb)=0 v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0
+ v(xarray.xr13c4.q)={vdd} v(xarray.xr13c4.qb)=0 v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0 v(xarray.xr13c6.q)={vdd} v(xarray.xr13c6.qb)=0 v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0
+ v(xarray.xr13c8.q)={vdd} v(xarray.xr13c8.qb)=0 v(xarray.xr13c9.q)={vdd} v(xarray.xr13c9.qb)=0 v(xarray.xr13c10.q)={vdd} v(xarray.xr13c10.qb)=0 v(xarray.xr13c11.q)={vdd} v(xarray.xr13c11.qb)=0
+ v(xarray.xr13c12.q)={vdd} v(xarray.xr13c12.qb)=0 v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)=0 v(xarray.xr13c14.q)={vdd} v(xarray.xr13c14.qb)=0 v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.q)={vdd} v(xarray.xr14c0.qb)=0 v(xarray.xr14c1.q)={vdd} v(xarray.xr14c1.qb)=0 v(xarray.xr14c2.q)={vdd} v(xarray.xr14c2.qb)=0 v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)=0
+ v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)=0 v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)=0 v(xarray.xr14c6.q)={vdd} v(xarray.xr14c6.qb)=0 v(xarray.xr14c7.q)={vdd} v(xarray.xr14c7.qb)=0
+ v(xarray.xr14c8.q)={vdd} v(xarray.xr14c8.qb)=0 v(xarray.xr14c9.q)={vdd} v(xarray.xr14c9.qb)=0 v(xarray.xr14c10.q)={vdd} v(xarray.xr14c10.qb)=0 v(xarray.xr14c11.q)={vdd} v(xarray.xr14c11.qb)=0
+ v(xarray.xr14c12.q)={vdd} v(xarray.xr14c12.qb)=0 v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)=0 v(xarray.xr14c14.q)={vdd} v(xarray.xr14c14.qb)=0 v(xarray.xr14c15.q)={vdd} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)={vdd} v(xarray.xr15c0.qb)=0 v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vdd} v(xarray.xr15c2.q)={vdd} v(xarray.xr15c2.qb)=0 v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vdd}
+ v(xarray.xr15c4.q)={vdd} v(xarray.xr15c4.qb)=0 v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vdd} v(xarray.xr15c6.q)={vdd} v(xarray.xr15c6.qb)=0 v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vdd}
+ v(xarray.xr15c8.q)={vdd} v(xarray.xr15c8.qb)=0 v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vdd} v(xarray.xr15c10.q)={vdd} v(xarray.xr15c10.qb)=0 v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vdd}
+ v(xarray.xr15c12.q)={vdd} v(xarray.xr15c12.qb)=0 v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vdd} v(xarray.xr15c14.q)={vdd} v(xarray.xr15c14.qb)=0 v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd}
.ic v(xarray.xr16c0.q)=0 v(xarray.xr16c0.qb)={vdd} v(xarray.xr16c1.q)={vdd} v(xarray.xr16c1.qb)=0 v(xarray.xr16c2.q)=0 v(xarray.xr16c2.qb)={vdd} v(xarray.xr16c3.q)={vdd} v(xarray.xr16c3.qb)=0
+ v(xarray.xr16c4.q)=0 v(xarray.xr16c4.qb)={vdd} v(xarray.xr16c5.q)={vdd} v(xarray.xr16c5.qb)=0 v(xarray.xr16c6.q)=0 v(xarray.xr16c6.qb)={vdd} v(xarray.xr16c7.q)={vdd} v(xarray.xr16c7.qb)=0
+ v(xarray.xr16c8.q)=0 v(xarray.xr16c8.qb)={vdd} v(xarray.xr16c9.q)={vdd} v(xarray.xr16c9.qb)=0 v(xarray.xr16c10.q)=0 v(xarray.xr16c10.qb)={vdd} v(xarray.xr16c11.q)={vdd} v(xarray.xr16c11.qb)=0
+ v(xarray.xr16c12.q)=0 v(xarray.xr16c12.qb)={vdd} v(xarray.xr16c13.q)={vdd} v(xarray.xr16c13.qb)=0 v(xarray.xr16c14.q)=0 v(xarray.xr16c14.qb)={vdd} v(xarray.xr16c15.q)={vdd} v(xarray.xr16c15.qb)=0

.options klu
.csparam half={vdd/2}
.save v(wl15) v(wl16) v(pre_n) v(bl0) v(bl1) v(trip) v(xarray.xr16c0.q) v(xarray.xr15c1.q)
.tran 5p 6n

.control
run
meas tran trip_v find v(trip) at=0
let target = trip_v - 0.15
meas tran far_read trig v(wl16) val=$&half rise=1 targ v(bl0) val=$&target fall=1
meas tran far_normal_read trig v(wl15) val=$&half rise=1 targ v(bl1) val=$&target fall=1
meas tran bl_end_v find v(bl0) at=2.35n
let far_read_ns = far_read * 1e9
let far_normal_read_ns = far_normal_read * 1e9
echo far_read_ns = $&far_read_ns
echo far_normal_read_ns = $&far_normal_read_ns
echo trip_v = $&trip_v
echo bl_end_v = $&bl_end_v
write array.raw
.endc
.end
