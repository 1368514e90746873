* The cells of bench snm
* tulse_cell
.subckt tulse_cell BL WL WWL VDDA VSS
.ends
