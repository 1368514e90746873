* tulse_array: written by scripts/gen_array.py, do not edit
.subckt tulse_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 VDDA VSS
xr0c0 BL0 WL0 WWL0 VDDA VSS tulse_cell
xr0c1 BL1 WL0 WWL0 VDDA VSS tulse_cell
xr0c2 BL2 WL0 WWL0 VDDA VSS tulse_cell
xr0c3 BL3 WL0 WWL0 VDDA VSS tulse_cell
xr0c4 BL4 WL0 WWL0 VDDA VSS tulse_cell
xr0c5 BL5 WL0 WWL0 VDDA VSS tulse_cell
xr0c6 BL6 WL0 WWL0 VDDA VSS tulse_cell
xr0c7 BL7 WL0 WWL0 VDDA VSS tulse_cell
xr0c8 BL8 WL0 WWL0 VDDA VSS tulse_cell
xr0c9 BL9 WL0 WWL0 VDDA VSS tulse_cell
xr0c10 BL10 WL0 WWL0 VDDA VSS tulse_cell
xr0c11 BL11 WL0 WWL0 VDDA VSS tulse_cell
xr0c12 BL12 WL0 WWL0 VDDA VSS tulse_cell
xr0c13 BL13 WL0 WWL0 VDDA VSS tulse_cell
xr0c14 BL14 WL0 WWL0 VDDA VSS tulse_cell
xr0c15 BL15 WL0 WWL0 VDDA VSS tulse_cell
xr1c0 BL0 WL1 WWL1 VDDA VSS tulse_cell
xr1c1 BL1 WL1 WWL1 VDDA VSS tulse_cell
xr1c2 BL2 WL1 WWL1 VDDA VSS tulse_cell
xr1c3 BL3 WL1 WWL1 VDDA VSS tulse_cell
xr1c4 BL4 WL1 WWL1 VDDA VSS tulse_cell
xr1c5 BL5 WL1 WWL1 VDDA VSS tulse_cell
xr1c6 BL6 WL1 WWL1 VDDA VSS tulse_cell
xr1c7 BL7 WL1 WWL1 VDDA VSS tulse_cell
xr1c8 BL8 WL1 WWL1 VDDA VSS tulse_cell
xr1c9 BL9 WL1 WWL1 VDDA VSS tulse_cell
xr1c10 BL10 WL1 WWL1 VDDA VSS tulse_cell
xr1c11 BL11 WL1 WWL1 VDDA VSS tulse_cell
xr1c12 BL12 WL1 WWL1 VDDA VSS tulse_cell
xr1c13 BL13 WL1 WWL1 VDDA VSS tulse_cell
xr1c14 BL14 WL1 WWL1 VDDA VSS tulse_cell
xr1c15 BL15 WL1 WWL1 VDDA VSS tulse_cell
xr2c0 BL0 WL2 WWL2 VDDA VSS tulse_cell
xr2c1 BL1 WL2 WWL2 VDDA VSS tulse_cell
xr2c2 BL2 WL2 WWL2 VDDA VSS tulse_cell
xr2c3 BL3 WL2 WWL2 VDDA VSS tulse_cell
xr2c4 BL4 WL2 WWL2 VDDA VSS tulse_cell
xr2c5 BL5 WL2 WWL2 VDDA VSS tulse_cell
xr2c6 BL6 WL2 WWL2 VDDA VSS tulse_cell
xr2c7 BL7 WL2 WWL2 VDDA VSS tulse_cell
xr2c8 BL8 WL2 WWL2 VDDA VSS tulse_cell
xr2c9 BL9 WL2 WWL2 VDDA VSS tulse_cell
xr2c10 BL10 WL2 WWL2 VDDA VSS tulse_cell
xr2c11 BL11 WL2 WWL2 VDDA VSS tulse_cell
xr2c12 BL12 WL2 WWL2 VDDA VSS tulse_cell
xr2c13 BL13 WL2 WWL2 VDDA VSS tulse_cell
xr2c14 BL14 WL2 WWL2 VDDA VSS tulse_cell
xr2c15 BL15 WL2 WWL2 VDDA VSS tulse_cell
xr3c0 BL0 WL3 WWL3 VDDA VSS tulse_cell
xr3c1 BL1 WL3 WWL3 VDDA VSS tulse_cell
xr3c2 BL2 WL3 WWL3 VDDA VSS tulse_cell
xr3c3 BL3 WL3 WWL3 VDDA VSS tulse_cell
xr3c4 BL4 WL3 WWL3 VDDA VSS tulse_cell
xr3c5 BL5 WL3 WWL3 VDDA VSS tulse_cell
xr3c6 BL6 WL3 WWL3 VDDA VSS tulse_cell
xr3c7 BL7 WL3 WWL3 VDDA VSS tulse_cell
xr3c8 BL8 WL3 WWL3 VDDA VSS tulse_cell
xr3c9 BL9 WL3 WWL3 VDDA VSS tulse_cell
xr3c10 BL10 WL3 WWL3 VDDA VSS tulse_cell
xr3c11 BL11 WL3 WWL3 VDDA VSS tulse_cell
xr3c12 BL12 WL3 WWL3 VDDA VSS tulse_cell
xr3c13 BL13 WL3 WWL3 VDDA VSS tulse_cell
xr3c14 BL14 WL3 WWL3 VDDA VSS tulse_cell
xr3c15 BL15 WL3 WWL3 VDDA VSS tulse_cell
xr4c0 BL0 WL4 WWL4 VDDA VSS tulse_cell
xr4c1 BL1 WL4 WWL4 VDDA VSS tulse_cell
xr4c2 BL2 WL4 WWL4 VDDA VSS tulse_cell
xr4c3 BL3 WL4 WWL4 VDDA VSS tulse_cell
xr4c4 BL4 WL4 WWL4 VDDA VSS tulse_cell
xr4c5 BL5 WL4 WWL4 VDDA VSS tulse_cell
xr4c6 BL6 WL4 WWL4 VDDA VSS tulse_cell
xr4c7 BL7 WL4 WWL4 VDDA VSS tulse_cell
xr4c8 BL8 WL4 WWL4 VDDA VSS tulse_cell
xr4c9 BL9 WL4 WWL4 VDDA VSS tulse_cell
xr4c10 BL10 WL4 WWL4 VDDA VSS tulse_cell
xr4c11 BL11 WL4 WWL4 VDDA VSS tulse_cell
xr4c12 BL12 WL4 WWL4 VDDA VSS tulse_cell
xr4c13 BL13 WL4 WWL4 VDDA VSS tulse_cell
xr4c14 BL14 WL4 WWL4 VDDA VSS tulse_cell
xr4c15 BL15 WL4 WWL4 VDDA VSS tulse_cell
xr5c0 BL0 WL5 WWL5 VDDA VSS tulse_cell
xr5c1 BL1 WL5 WWL5 VDDA VSS tulse_cell
xr5c2 BL2 WL5 WWL5 VDDA VSS tulse_cell
xr5c3 BL3 WL5 WWL5 VDDA VSS tulse_cell
xr5c4 BL4 WL5 WWL5 VDDA VSS tulse_cell
xr5c5 BL5 WL5 WWL5 VDDA VSS tulse_cell
xr5c6 BL6 WL5 WWL5 VDDA VSS tulse_cell
xr5c7 BL7 WL5 WWL5 VDDA VSS tulse_cell
xr5c8 BL8 WL5 WWL5 VDDA VSS tulse_cell
xr5c9 BL9 WL5 WWL5 VDDA VSS tulse_cell
xr5c10 BL10 WL5 WWL5 VDDA VSS tulse_cell
xr5c11 BL11 WL5 WWL5 VDDA VSS tulse_cell
xr5c12 BL12 WL5 WWL5 VDDA VSS tulse_cell
xr5c13 BL13 WL5 WWL5 VDDA VSS tulse_cell
xr5c14 BL14 WL5 WWL5 VDDA VSS tulse_cell
xr5c15 BL15 WL5 WWL5 VDDA VSS tulse_cell
xr6c0 BL0 WL6 WWL6 VDDA VSS tulse_cell
xr6c1 BL1 WL6 WWL6 VDDA VSS tulse_cell
xr6c2 BL2 WL6 WWL6 VDDA VSS tulse_cell
xr6c3 BL3 WL6 WWL6 VDDA VSS tulse_cell
xr6c4 BL4 WL6 WWL6 VDDA VSS tulse_cell
xr6c5 BL5 WL6 WWL6 VDDA VSS tulse_cell
xr6c6 BL6 WL6 WWL6 VDDA VSS tulse_cell
xr6c7 BL7 WL6 WWL6 VDDA VSS tulse_cell
xr6c8 BL8 WL6 WWL6 VDDA VSS tulse_cell
xr6c9 BL9 WL6 WWL6 VDDA VSS tulse_cell
xr6c10 BL10 WL6 WWL6 VDDA VSS tulse_cell
xr6c11 BL11 WL6 WWL6 VDDA VSS tulse_cell
xr6c12 BL12 WL6 WWL6 VDDA VSS tulse_cell
xr6c13 BL13 WL6 WWL6 VDDA VSS tulse_cell
xr6c14 BL14 WL6 WWL6 VDDA VSS tulse_cell
xr6c15 BL15 WL6 WWL6 VDDA VSS tulse_cell
xr7c0 BL0 WL7 WWL7 VDDA VSS tulse_cell
xr7c1 BL1 WL7 WWL7 VDDA VSS tulse_cell
xr7c2 BL2 WL7 WWL7 VDDA VSS tulse_cell
xr7c3 BL3 WL7 WWL7 VDDA VSS tulse_cell
xr7c4 BL4 WL7 WWL7 VDDA VSS tulse_cell
xr7c5 BL5 WL7 WWL7 VDDA VSS tulse_cell
xr7c6 BL6 WL7 WWL7 VDDA VSS tulse_cell
xr7c7 BL7 WL7 WWL7 VDDA VSS tulse_cell
xr7c8 BL8 WL7 WWL7 VDDA VSS tulse_cell
xr7c9 BL9 WL7 WWL7 VDDA VSS tulse_cell
xr7c10 BL10 WL7 WWL7 VDDA VSS tulse_cell
xr7c11 BL11 WL7 WWL7 VDDA VSS tulse_cell
xr7c12 BL12 WL7 WWL7 VDDA VSS tulse_cell
xr7c13 BL13 WL7 WWL7 VDDA VSS tulse_cell
xr7c14 BL14 WL7 WWL7 VDDA VSS tulse_cell
xr7c15 BL15 WL7 WWL7 VDDA VSS tulse_cell
xr8c0 BL0 WL8 WWL8 VDDA VSS tulse_cell
xr8c1 BL1 WL8 WWL8 VDDA VSS tulse_cell
xr8c2 BL2 WL8 WWL8 VDDA VSS tulse_cell
xr8c3 BL3 WL8 WWL8 VDDA VSS tulse_cell
xr8c4 BL4 WL8 WWL8 VDDA VSS tulse_cell
xr8c5 BL5 WL8 WWL8 VDDA VSS tulse_cell
xr8c6 BL6 WL8 WWL8 VDDA VSS tulse_cell
xr8c7 BL7 WL8 WWL8 VDDA VSS tulse_cell
xr8c8 BL8 WL8 WWL8 VDDA VSS tulse_cell
xr8c9 BL9 WL8 WWL8 VDDA VSS tulse_cell
xr8c10 BL10 WL8 WWL8 VDDA VSS tulse_cell
xr8c11 BL11 WL8 WWL8 VDDA VSS tulse_cell
xr8c12 BL12 WL8 WWL8 VDDA VSS tulse_cell
xr8c13 BL13 WL8 WWL8 VDDA VSS tulse_cell
xr8c14 BL14 WL8 WWL8 VDDA VSS tulse_cell
xr8c15 BL15 WL8 WWL8 VDDA VSS tulse_cell
xr9c0 BL0 WL9 WWL9 VDDA VSS tulse_cell
xr9c1 BL1 WL9 WWL9 VDDA VSS tulse_cell
xr9c2 BL2 WL9 WWL9 VDDA VSS tulse_cell
xr9c3 BL3 WL9 WWL9 VDDA VSS tulse_cell
xr9c4 BL4 WL9 WWL9 VDDA VSS tulse_cell
xr9c5 BL5 WL9 WWL9 VDDA VSS tulse_cell
xr9c6 BL6 WL9 WWL9 VDDA VSS tulse_cell
xr9c7 BL7 WL9 WWL9 VDDA VSS tulse_cell
xr9c8 BL8 WL9 WWL9 VDDA VSS tulse_cell
xr9c9 BL9 WL9 WWL9 VDDA VSS tulse_cell
xr9c10 BL10 WL9 WWL9 VDDA VSS tulse_cell
xr9c11 BL11 WL9 WWL9 VDDA VSS tulse_cell
xr9c12 BL12 WL9 WWL9 VDDA VSS tulse_cell
xr9c13 BL13 WL9 WWL9 VDDA VSS tulse_cell
xr9c14 BL14 WL9 WWL9 VDDA VSS tulse_cell
xr9c15 BL15 WL9 WWL9 VDDA VSS tulse_cell
xr10c0 BL0 WL10 WWL10 VDDA VSS tulse_cell
xr10c1 BL1 WL10 WWL10 VDDA VSS tulse_cell
xr10c2 BL2 WL10 WWL10 VDDA VSS tulse_cell
xr10c3 BL3 WL10 WWL10 VDDA VSS tulse_cell
xr10c4 BL4 WL10 WWL10 VDDA VSS tulse_cell
xr10c5 BL5 WL10 WWL10 VDDA VSS tulse_cell
xr10c6 BL6 WL10 WWL10 VDDA VSS tulse_cell
xr10c7 BL7 WL10 WWL10 VDDA VSS tulse_cell
xr10c8 BL8 WL10 WWL10 VDDA VSS tulse_cell
xr10c9 BL9 WL10 WWL10 VDDA VSS tulse_cell
xr10c10 BL10 WL10 WWL10 VDDA VSS tulse_cell
xr10c11 BL11 WL10 WWL10 VDDA VSS tulse_cell
xr10c12 BL12 WL10 WWL10 VDDA VSS tulse_cell
xr10c13 BL13 WL10 WWL10 VDDA VSS tulse_cell
xr10c14 BL14 WL10 WWL10 VDDA VSS tulse_cell
xr10c15 BL15 WL10 WWL10 VDDA VSS tulse_cell
xr11c0 BL0 WL11 WWL11 VDDA VSS tulse_cell
xr11c1 BL1 WL11 WWL11 VDDA VSS tulse_cell
xr11c2 BL2 WL11 WWL11 VDDA VSS tulse_cell
xr11c3 BL3 WL11 WWL11 VDDA VSS tulse_cell
xr11c4 BL4 WL11 WWL11 VDDA VSS tulse_cell
xr11c5 BL5 WL11 WWL11 VDDA VSS tulse_cell
xr11c6 BL6 WL11 WWL11 VDDA VSS tulse_cell
xr11c7 BL7 WL11 WWL11 VDDA VSS tulse_cell
xr11c8 BL8 WL11 WWL11 VDDA VSS tulse_cell
xr11c9 BL9 WL11 WWL11 VDDA VSS tulse_cell
xr11c10 BL10 WL11 WWL11 VDDA VSS tulse_cell
xr11c11 BL11 WL11 WWL11 VDDA VSS tulse_cell
xr11c12 BL12 WL11 WWL11 VDDA VSS tulse_cell
xr11c13 BL13 WL11 WWL11 VDDA VSS tulse_cell
xr11c14 BL14 WL11 WWL11 VDDA VSS tulse_cell
xr11c15 BL15 WL11 WWL11 VDDA VSS tulse_cell
xr12c0 BL0 WL12 WWL12 VDDA VSS tulse_cell
xr12c1 BL1 WL12 WWL12 VDDA VSS tulse_cell
xr12c2 BL2 WL12 WWL12 VDDA VSS tulse_cell
xr12c3 BL3 WL12 WWL12 VDDA VSS tulse_cell
xr12c4 BL4 WL12 WWL12 VDDA VSS tulse_cell
xr12c5 BL5 WL12 WWL12 VDDA VSS tulse_cell
xr12c6 BL6 WL12 WWL12 VDDA VSS tulse_cell
xr12c7 BL7 WL12 WWL12 VDDA VSS tulse_cell
xr12c8 BL8 WL12 WWL12 VDDA VSS tulse_cell
xr12c9 BL9 WL12 WWL12 VDDA VSS tulse_cell
xr12c10 BL10 WL12 WWL12 VDDA VSS tulse_cell
xr12c11 BL11 WL12 WWL12 VDDA VSS tulse_cell
xr12c12 BL12 WL12 WWL12 VDDA VSS tulse_cell
xr12c13 BL13 WL12 WWL12 VDDA VSS tulse_cell
xr12c14 BL14 WL12 WWL12 VDDA VSS tulse_cell
xr12c15 BL15 WL12 WWL12 VDDA VSS tulse_cell
xr13c0 BL0 WL13 WWL13 VDDA VSS tulse_cell
xr13c1 BL1 WL13 WWL13 VDDA VSS tulse_cell
xr13c2 BL2 WL13 WWL13 VDDA VSS tulse_cell
xr13c3 BL3 WL13 WWL13 VDDA VSS tulse_cell
xr13c4 BL4 WL13 WWL13 VDDA VSS tulse_cell
xr13c5 BL5 WL13 WWL13 VDDA VSS tulse_cell
xr13c6 BL6 WL13 WWL13 VDDA VSS tulse_cell
xr13c7 BL7 WL13 WWL13 VDDA VSS tulse_cell
xr13c8 BL8 WL13 WWL13 VDDA VSS tulse_cell
xr13c9 BL9 WL13 WWL13 VDDA VSS tulse_cell
xr13c10 BL10 WL13 WWL13 VDDA VSS tulse_cell
xr13c11 BL11 WL13 WWL13 VDDA VSS tulse_cell
xr13c12 BL12 WL13 WWL13 VDDA VSS tulse_cell
xr13c13 BL13 WL13 WWL13 VDDA VSS tulse_cell
xr13c14 BL14 WL13 WWL13 VDDA VSS tulse_cell
xr13c15 BL15 WL13 WWL13 VDDA VSS tulse_cell
xr14c0 BL0 WL14 WWL14 VDDA VSS tulse_cell
xr14c1 BL1 WL14 WWL14 VDDA VSS tulse_cell
xr14c2 BL2 WL14 WWL14 VDDA VSS tulse_cell
xr14c3 BL3 WL14 WWL14 VDDA VSS tulse_cell
xr14c4 BL4 WL14 WWL14 VDDA VSS tulse_cell
xr14c5 BL5 WL14 WWL14 VDDA VSS tulse_cell
xr14c6 BL6 WL14 WWL14 VDDA VSS tulse_cell
xr14c7 BL7 WL14 WWL14 VDDA VSS tulse_cell
xr14c8 BL8 WL14 WWL14 VDDA VSS tulse_cell
xr14c9 BL9 WL14 WWL14 VDDA VSS tulse_cell
xr14c10 BL10 WL14 WWL14 VDDA VSS tulse_cell
xr14c11 BL11 WL14 WWL14 VDDA VSS tulse_cell
xr14c12 BL12 WL14 WWL14 VDDA VSS tulse_cell
xr14c13 BL13 WL14 WWL14 VDDA VSS tulse_cell
xr14c14 BL14 WL14 WWL14 VDDA VSS tulse_cell
xr14c15 BL15 WL14 WWL14 VDDA VSS tulse_cell
xr15c0 BL0 WL15 WWL15 VDDA VSS tulse_cell
xr15c1 BL1 WL15 WWL15 VDDA VSS tulse_cell
xr15c2 BL2 WL15 WWL15 VDDA VSS tulse_cell
xr15c3 BL3 WL15 WWL15 VDDA VSS tulse_cell
xr15c4 BL4 WL15 WWL15 VDDA VSS tulse_cell
xr15c5 BL5 WL15 WWL15 VDDA VSS tulse_cell
xr15c6 BL6 WL15 WWL15 VDDA VSS tulse_cell
xr15c7 BL7 WL15 WWL15 VDDA VSS tulse_cell
xr15c8 BL8 WL15 WWL15 VDDA VSS tulse_cell
xr15c9 BL9 WL15 WWL15 VDDA VSS tulse_cell
xr15c10 BL10 WL15 WWL15 VDDA VSS tulse_cell
xr15c11 BL11 WL15 WWL15 VDDA VSS tulse_cell
xr15c12 BL12 WL15 WWL15 VDDA VSS tulse_cell
xr15c13 BL13 WL15 WWL15 VDDA VSS tulse_cell
xr15c14 BL14 WL15 WWL15 VDDA VSS tulse_cell
xr15c15 BL15 WL15 WWL15 VDDA VSS tulse_cell
xr16c0 BL0 WL16 WWL16 VDDA VSS tulse_ccell
xr16c1 BL1 WL16 WWL16 VDDA VSS tulse_ccell
xr16c2 BL2 WL16 WWL16 VDDA VSS tulse_ccell
xr16c3 BL3 WL16 WWL16 VDDA VSS tulse_ccell
xr16c4 BL4 WL16 WWL16 VDDA VSS tulse_ccell
xr16c5 BL5 WL16 WWL16 VDDA VSS tulse_ccell
xr16c6 BL6 WL16 WWL16 VDDA VSS tulse_ccell
xr16c7 BL7 WL16 WWL16 VDDA VSS tulse_ccell
xr16c8 BL8 WL16 WWL16 VDDA VSS tulse_ccell
xr16c9 BL9 WL16 WWL16 VDDA VSS tulse_ccell
xr16c10 BL10 WL16 WWL16 VDDA VSS tulse_ccell
xr16c11 BL11 WL16 WWL16 VDDA VSS tulse_ccell
xr16c12 BL12 WL16 WWL16 VDDA VSS tulse_ccell
xr16c13 BL13 WL16 WWL16 VDDA VSS tulse_ccell
xr16c14 BL14 WL16 WWL16 VDDA VSS tulse_ccell
xr16c15 BL15 WL16 WWL16 VDDA VSS tulse_ccell
.ends tulse_array
