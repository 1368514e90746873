* The cells of bench array
* tulse_array, extracted by Magic
.subckt tulse_array BL0 BL1 WL15 WL16 VDDA VSS
.ends
