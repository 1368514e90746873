Read current of the cell, calibration cell and replica cell
* Currents are taken at the end of a short transient so that a failed
* operating point cannot leave a cell half flipped.

vsupply vdda 0 {vdd}
vwl wl 0 {vdd}
vwwl wwl 0 {vdd}

vbl_cell blc 0 {vdd}
x1 blc wl wwl vdda 0 tulse_cell
vbl_ccell blk 0 {vdd}
x2 blk wl wwl vdda 0 tulse_ccell
vbl_rcell blr 0 {vdd}
x3 blr wl vdda 0 tulse_rcell

.ic v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd}
.tran 10p 3n

.control
run
meas tran cell_current find i(vbl_cell) at=2.9n
meas tran ccell_current find i(vbl_ccell) at=2.9n
meas tran rcell_current find i(vbl_rcell) at=2.9n
meas tran q_cell find v(x1.q) at=2.9n
meas tran q_ccell find v(x2.q) at=2.9n
let i_cell = -cell_current * 1e6
let i_ccell = -ccell_current * 1e6
let i_rcell = -rcell_current * 1e6
let ratio = i_ccell / i_cell
echo i_cell_ua = $&i_cell
echo i_ccell_ua = $&i_ccell
echo i_rcell_ua = $&i_rcell
echo cal_ratio = $&ratio
echo q_cell_v = $&q_cell
echo q_ccell_v = $&q_ccell
.endc
.end
