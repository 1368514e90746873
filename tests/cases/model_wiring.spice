* drawn wiring sample: a replica with its own BL0, the array with its ports over two lines,
* and a later cell that reuses the names

.subckt tulse_replica RWL BL0 VSS
Crep BL0 VSS 40f
.ends tulse_replica

.subckt tulse_array BL0 BL1
+ WL0 WL1 WWL0 VDDA VSS
X0 xr0c0_q WL0 BL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 BL0 VSS 1.5e-15
Cw1 BL0 WL0 2f
Cw2 VDDA wl0 3fF
Cw3 bl0 xr0c0_q 0.25f $ inside row 0's cell
Cw4 BL1 WL1 5f
Cw5 BL1 VSS
+ 6f
.ends tulse_array

.subckt tulse_core BL0 WL0 VSS
Cw0 BL0 WL0 100f
.ends tulse_core
