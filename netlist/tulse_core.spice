* tulse_core: control, decoder, array, columns and replica
.subckt tulse_core CLK CEN WEN A0 A1 A2 A3 CALSEL CODE0 CODE1 CODE2
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDA VSS

* control and decoder
xctrl CLK CEN WEN A0 A1 A2 A3 CALSEL SAE AR0 AR1 AR2 AR3 CALSELR PRE_N WLEN RWL WE VDD VSS tulse_ctrl
xrowdec AR0 AR1 AR2 AR3 CALSELR WLEN WE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16
+ VDD VDDA VSS tulse_rowdec

* array
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16
+ VDDA VSS tulse_array

* columns
xcol0 BL0 PRE_N WE SAE CLK D0 Q0 VDD VDDA VSS tulse_col
xcol1 BL1 PRE_N WE SAE CLK D1 Q1 VDD VDDA VSS tulse_col
xcol2 BL2 PRE_N WE SAE CLK D2 Q2 VDD VDDA VSS tulse_col
xcol3 BL3 PRE_N WE SAE CLK D3 Q3 VDD VDDA VSS tulse_col
xcol4 BL4 PRE_N WE SAE CLK D4 Q4 VDD VDDA VSS tulse_col
xcol5 BL5 PRE_N WE SAE CLK D5 Q5 VDD VDDA VSS tulse_col
xcol6 BL6 PRE_N WE SAE CLK D6 Q6 VDD VDDA VSS tulse_col
xcol7 BL7 PRE_N WE SAE CLK D7 Q7 VDD VDDA VSS tulse_col
xcol8 BL8 PRE_N WE SAE CLK D8 Q8 VDD VDDA VSS tulse_col
xcol9 BL9 PRE_N WE SAE CLK D9 Q9 VDD VDDA VSS tulse_col
xcol10 BL10 PRE_N WE SAE CLK D10 Q10 VDD VDDA VSS tulse_col
xcol11 BL11 PRE_N WE SAE CLK D11 Q11 VDD VDDA VSS tulse_col
xcol12 BL12 PRE_N WE SAE CLK D12 Q12 VDD VDDA VSS tulse_col
xcol13 BL13 PRE_N WE SAE CLK D13 Q13 VDD VDDA VSS tulse_col
xcol14 BL14 PRE_N WE SAE CLK D14 Q14 VDD VDDA VSS tulse_col
xcol15 BL15 PRE_N WE SAE CLK D15 Q15 VDD VDDA VSS tulse_col

* replica timing
xreplica RWL CODE0 CODE1 CODE2 SAE VDD VSS tulse_replica

* estimated wire loads across the 16 columns
cw_sae SAE VSS 15f
cw_pre PRE_N VSS 15f
cw_we WE VSS 15f
cw_clk CLK VSS 15f
.ends tulse_core
