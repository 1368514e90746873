* The cells of bench macro
* tulse_replica, extracted by Magic
.subckt tulse_replica RWL CODE0 CODE1 CODE2 SAE VDD VSS
.ends
* tulse_array, extracted by the project
.subckt tulse_array BL0 BL1 WL0 WL1 WWL0 WWL1 VDDA VSS
.ends
* tulse_cell
.subckt tulse_cell BL WL WWL VDDA VSS
.ends
