Model block run: clock to wordline and to RWL in a read, control and decoder only
* Inputs and CLK come through kit buffers. Row 0's wordline drives its 16 cells, and RWL drives
* the replica path, whose SAE ends the read in the control block. Other nets carry their wire.
* The first clock edge sets the input registers; the second read is the one measured.

vsupply vdd 0 {vs}
vclk in_clk 0 pwl(0 0 1n 0 1.1n {vs} 6n {vs} 6.1n 0 11n 0 11.1n {vs})
xbuf_clk in_clk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vcen in_cen 0 0
xbuf_cen in_cen 0 0 vdd vdd cen sky130_fd_sc_hd__buf_4
vwen in_wen 0 {vs}
xbuf_wen in_wen 0 0 vdd vdd wen sky130_fd_sc_hd__buf_4
vlow in_low 0 0
xbuf_a0 in_low 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_4
xbuf_a1 in_low 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_4
xbuf_a2 in_low 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_4
xbuf_a3 in_low 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_4
xbuf_calsel in_low 0 0 vdd vdd calsel sky130_fd_sc_hd__buf_4
vcode0 code0 0 {vs*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vs*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vs*(floor(code/4)-2*floor(code/8))}

xctrl clk cen wen a0 a1 a2 a3 calsel sae ar0 ar1 ar2 ar3 calselr pre_n wlen rwl we vdd 0 tulse_ctrl
xrowdec ar0 ar1 ar2 ar3 calselr wlen we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16
+ vdd vdd 0 tulse_rowdec
xreplica rwl code0 code1 code2 sae vdd 0 tulse_replica

* row 0: its cells hold 1 against bitlines at the supply, so only their gates load WL0
vbl bl 0 {vs}
xc0 bl wl0 wwl0 vdd 0 tulse_cell
xc1 bl wl0 wwl0 vdd 0 tulse_cell
xc2 bl wl0 wwl0 vdd 0 tulse_cell
xc3 bl wl0 wwl0 vdd 0 tulse_cell
xc4 bl wl0 wwl0 vdd 0 tulse_cell
xc5 bl wl0 wwl0 vdd 0 tulse_cell
xc6 bl wl0 wwl0 vdd 0 tulse_cell
xc7 bl wl0 wwl0 vdd 0 tulse_cell
xc8 bl wl0 wwl0 vdd 0 tulse_cell
xc9 bl wl0 wwl0 vdd 0 tulse_cell
xc10 bl wl0 wwl0 vdd 0 tulse_cell
xc11 bl wl0 wwl0 vdd 0 tulse_cell
xc12 bl wl0 wwl0 vdd 0 tulse_cell
xc13 bl wl0 wwl0 vdd 0 tulse_cell
xc14 bl wl0 wwl0 vdd 0 tulse_cell
xc15 bl wl0 wwl0 vdd 0 tulse_cell
.ic v(xc0.q)={vs} v(xc0.qb)=0 v(xc1.q)={vs} v(xc1.qb)=0 v(xc2.q)={vs} v(xc2.qb)=0 v(xc3.q)={vs} v(xc3.qb)=0
.ic v(xc4.q)={vs} v(xc4.qb)=0 v(xc5.q)={vs} v(xc5.qb)=0 v(xc6.q)={vs} v(xc6.qb)=0 v(xc7.q)={vs} v(xc7.qb)=0
.ic v(xc8.q)={vs} v(xc8.qb)=0 v(xc9.q)={vs} v(xc9.qb)=0 v(xc10.q)={vs} v(xc10.qb)=0 v(xc11.q)={vs} v(xc11.qb)=0
.ic v(xc12.q)={vs} v(xc12.qb)=0 v(xc13.q)={vs} v(xc13.qb)=0 v(xc14.q)={vs} v(xc14.qb)=0 v(xc15.q)={vs} v(xc15.qb)=0

* WL0's wire in the drawn array on every wordline, the core's estimate on the shared nets
cw_wl0 wl0 0 {c_wl_wire}
cw_wl1 wl1 0 {c_wl_wire}
cw_wl2 wl2 0 {c_wl_wire}
cw_wl3 wl3 0 {c_wl_wire}
cw_wl4 wl4 0 {c_wl_wire}
cw_wl5 wl5 0 {c_wl_wire}
cw_wl6 wl6 0 {c_wl_wire}
cw_wl7 wl7 0 {c_wl_wire}
cw_wl8 wl8 0 {c_wl_wire}
cw_wl9 wl9 0 {c_wl_wire}
cw_wl10 wl10 0 {c_wl_wire}
cw_wl11 wl11 0 {c_wl_wire}
cw_wl12 wl12 0 {c_wl_wire}
cw_wl13 wl13 0 {c_wl_wire}
cw_wl14 wl14 0 {c_wl_wire}
cw_wl15 wl15 0 {c_wl_wire}
cw_wl16 wl16 0 {c_wl_wire}
cw_sae sae 0 15f
cw_pre pre_n 0 15f
cw_we we 0 15f
cw_clk clk 0 15f

xreg0 sae 0 q0 vdd 0 tulse_sreg
xreg1 sae 0 q1 vdd 0 tulse_sreg
xreg2 sae 0 q2 vdd 0 tulse_sreg
xreg3 sae 0 q3 vdd 0 tulse_sreg
xreg4 sae 0 q4 vdd 0 tulse_sreg
xreg5 sae 0 q5 vdd 0 tulse_sreg
xreg6 sae 0 q6 vdd 0 tulse_sreg
xreg7 sae 0 q7 vdd 0 tulse_sreg
xreg8 sae 0 q8 vdd 0 tulse_sreg
xreg9 sae 0 q9 vdd 0 tulse_sreg
xreg10 sae 0 q10 vdd 0 tulse_sreg
xreg11 sae 0 q11 vdd 0 tulse_sreg
xreg12 sae 0 q12 vdd 0 tulse_sreg
xreg13 sae 0 q13 vdd 0 tulse_sreg
xreg14 sae 0 q14 vdd 0 tulse_sreg
xreg15 sae 0 q15 vdd 0 tulse_sreg

.tran 20p 15n
.meas tran clk_to_wl trig v(clk) val='vs/2' rise=2 targ v(wl0) val='vs/2' rise=1 td=11n
.meas tran clk_to_rwl trig v(clk) val='vs/2' rise=2 targ v(rwl) val='vs/2' rise=1 td=11n
.meas tran clk_to_sae trig v(clk) val='vs/2' rise=2 targ v(sae) val='vs/2' rise=1 td=11n
