* The cells of bench replica
* tulse_replica, extracted by Magic
.subckt tulse_replica RWL CODE0 CODE1 CODE2 SAE VDD VSS
.ends
