Model block run: read current and sense trip of many cells with their own mismatch draws
* Every instance draws its own mismatch. The bitlines are held at the supply, as in the cellread
* bench, and the trip inputs ramp slowly from ground to the supply.

vsupply s 0 {vs}
vtrip_in trip_in 0 pwl(0 0 1n 0 11n {vs})

* for each sample
vbl_cell@N@ bl_cell@N@ 0 {vs}
xcell@N@ bl_cell@N@ s s s 0 tulse_cell
vbl_ccell@N@ bl_ccell@N@ 0 {vs}
xccell@N@ bl_ccell@N@ s s s 0 @CALCELL@
vbl_rcell@N@ bl_rcell@N@ 0 {vs}
xrcell@N@ bl_rcell@N@ s s 0 tulse_rcell
xtrip@N@ trip_in trip_out@N@ s 0 tulse_senseinv
.ic v(xcell@N@.q)=0 v(xcell@N@.qb)={vs} v(xccell@N@.q)=0 v(xccell@N@.qb)={vs}
.save i(vbl_cell@N@) i(vbl_ccell@N@) i(vbl_rcell@N@) v(trip_out@N@)
* end of sample

.save v(trip_in)
.tran 20p 11n

.control
set filetype=binary
run
write mismatch.raw
.endc
