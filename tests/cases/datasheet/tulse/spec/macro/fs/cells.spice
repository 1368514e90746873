* The cells of bench macro
* tulse_replica, extracted by Magic
.subckt tulse_replica RWL CODE0 CODE1 CODE2 SAE VDD VSS
.ends
* tulse_cell
.subckt tulse_cell BL WL WWL VDDA VSS
.ends
