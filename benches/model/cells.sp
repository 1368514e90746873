Model block run: read current against bitline level, and sense trip, at one supply
* Each bitline source ramps slowly from above the high ripple level to ground, so that the
* current is the cell's static read current at each level. The trip input ramps as slowly.

vsupply s 0 {vs}

vbl_cell bl_cell 0 pwl(0 {vtop} 1n {vtop} 41n 0)
xcell bl_cell s s s 0 tulse_cell
vbl_ccell bl_ccell 0 pwl(0 {vtop} 1n {vtop} 41n 0)
xccell bl_ccell s s s 0 @CALCELL@
vbl_rcell bl_rcell 0 pwl(0 {vtop} 1n {vtop} 41n 0)
xrcell bl_rcell s s 0 tulse_rcell

vtrip_in trip_in 0 pwl(0 0 1n 0 41n {vs})
xtrip trip_in trip_out s 0 tulse_senseinv

.ic v(xcell.q)=0 v(xcell.qb)={vs} v(xccell.q)=0 v(xccell.qb)={vs}
.save v(bl_cell) v(bl_ccell) v(bl_rcell) i(vbl_cell) i(vbl_ccell) i(vbl_rcell) v(trip_in) v(trip_out)
.tran 20p 41n

.control
set filetype=binary
run
write cells.raw
.endc
