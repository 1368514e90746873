Model block run: one column's bitline read by a cell of row 0 or of the calibration row, and SAE to Q
* Only one of the two wordlines rises, so the levels are timed from their sum. SAE to Q is taken
* in row 0's run, where the register starts from a 1.

bwl_any wl_any 0 v=v(wl0)+v(wl16)

.tran 5p 4.5n
.meas tran bl_upper trig v(wl_any) val='vs/2' rise=1 targ v(bl) val='vupper' fall=1
.meas tran bl_lower trig v(wl_any) val='vs/2' rise=1 targ v(bl) val='vlower' fall=1
.meas tran sae_to_q trig v(sae) val='vs/2' rise=1 targ v(q) val='vs/2' fall=1
