Model block run: one column's bitline read by a cell of row 0, and SAE to Q

.tran 5p 4.5n
.meas tran bl_upper trig v(wl0) val='vs/2' rise=1 targ v(bl) val='vupper' fall=1
.meas tran bl_lower trig v(wl0) val='vs/2' rise=1 targ v(bl) val='vlower' fall=1
.meas tran sae_to_q trig v(sae) val='vs/2' rise=1 targ v(q) val='vs/2' fall=1
