* standby state of bench leak: written by scripts/gen_stimulus.py, do not edit
.ic v(xcore.xarray.xr0c0_q)={data*vdd} v(xcore.xarray.xr0c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c1_q)={data*vdd} v(xcore.xarray.xr0c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c2_q)={data*vdd} v(xcore.xarray.xr0c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c3_q)={data*vdd} v(xcore.xarray.xr0c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c4_q)={data*vdd} v(xcore.xarray.xr0c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c5_q)={data*vdd} v(xcore.xarray.xr0c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c6_q)={data*vdd} v(xcore.xarray.xr0c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c7_q)={data*vdd} v(xcore.xarray.xr0c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c8_q)={data*vdd} v(xcore.xarray.xr0c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c9_q)={data*vdd} v(xcore.xarray.xr0c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c10_q)={data*vdd} v(xcore.xarray.xr0c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c11_q)={data*vdd} v(xcore.xarray.xr0c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c12_q)={data*vdd} v(xcore.xarray.xr0c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c13_q)={data*vdd} v(xcore.xarray.xr0c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c14_q)={data*vdd} v(xcore.xarray.xr0c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr0c15_q)={data*vdd} v(xcore.xarray.xr0c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c0_q)={data*vdd} v(xcore.xarray.xr1c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c1_q)={data*vdd} v(xcore.xarray.xr1c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c2_q)={data*vdd} v(xcore.xarray.xr1c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c3_q)={data*vdd} v(xcore.xarray.xr1c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c4_q)={data*vdd} v(xcore.xarray.xr1c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c5_q)={data*vdd} v(xcore.xarray.xr1c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c6_q)={data*vdd} v(xcore.xarray.xr1c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c7_q)={data*vdd} v(xcore.xarray.xr1c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c8_q)={data*vdd} v(xcore.xarray.xr1c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c9_q)={data*vdd} v(xcore.xarray.xr1c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c10_q)={data*vdd} v(xcore.xarray.xr1c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c11_q)={data*vdd} v(xcore.xarray.xr1c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c12_q)={data*vdd} v(xcore.xarray.xr1c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c13_q)={data*vdd} v(xcore.xarray.xr1c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c14_q)={data*vdd} v(xcore.xarray.xr1c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr1c15_q)={data*vdd} v(xcore.xarray.xr1c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c0_q)={data*vdd} v(xcore.xarray.xr2c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c1_q)={data*vdd} v(xcore.xarray.xr2c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c2_q)={data*vdd} v(xcore.xarray.xr2c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c3_q)={data*vdd} v(xcore.xarray.xr2c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c4_q)={data*vdd} v(xcore.xarray.xr2c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c5_q)={data*vdd} v(xcore.xarray.xr2c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c6_q)={data*vdd} v(xcore.xarray.xr2c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c7_q)={data*vdd} v(xcore.xarray.xr2c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c8_q)={data*vdd} v(xcore.xarray.xr2c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c9_q)={data*vdd} v(xcore.xarray.xr2c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c10_q)={data*vdd} v(xcore.xarray.xr2c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c11_q)={data*vdd} v(xcore.xarray.xr2c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c12_q)={data*vdd} v(xcore.xarray.xr2c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c13_q)={data*vdd} v(xcore.xarray.xr2c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c14_q)={data*vdd} v(xcore.xarray.xr2c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr2c15_q)={data*vdd} v(xcore.xarray.xr2c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c0_q)={data*vdd} v(xcore.xarray.xr3c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c1_q)={data*vdd} v(xcore.xarray.xr3c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c2_q)={data*vdd} v(xcore.xarray.xr3c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c3_q)={data*vdd} v(xcore.xarray.xr3c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c4_q)={data*vdd} v(xcore.xarray.xr3c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c5_q)={data*vdd} v(xcore.xarray.xr3c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c6_q)={data*vdd} v(xcore.xarray.xr3c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c7_q)={data*vdd} v(xcore.xarray.xr3c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c8_q)={data*vdd} v(xcore.xarray.xr3c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c9_q)={data*vdd} v(xcore.xarray.xr3c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c10_q)={data*vdd} v(xcore.xarray.xr3c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c11_q)={data*vdd} v(xcore.xarray.xr3c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c12_q)={data*vdd} v(xcore.xarray.xr3c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c13_q)={data*vdd} v(xcore.xarray.xr3c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c14_q)={data*vdd} v(xcore.xarray.xr3c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr3c15_q)={data*vdd} v(xcore.xarray.xr3c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c0_q)={data*vdd} v(xcore.xarray.xr4c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c1_q)={data*vdd} v(xcore.xarray.xr4c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c2_q)={data*vdd} v(xcore.xarray.xr4c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c3_q)={data*vdd} v(xcore.xarray.xr4c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c4_q)={data*vdd} v(xcore.xarray.xr4c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c5_q)={data*vdd} v(xcore.xarray.xr4c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c6_q)={data*vdd} v(xcore.xarray.xr4c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c7_q)={data*vdd} v(xcore.xarray.xr4c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c8_q)={data*vdd} v(xcore.xarray.xr4c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c9_q)={data*vdd} v(xcore.xarray.xr4c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c10_q)={data*vdd} v(xcore.xarray.xr4c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c11_q)={data*vdd} v(xcore.xarray.xr4c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c12_q)={data*vdd} v(xcore.xarray.xr4c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c13_q)={data*vdd} v(xcore.xarray.xr4c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c14_q)={data*vdd} v(xcore.xarray.xr4c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr4c15_q)={data*vdd} v(xcore.xarray.xr4c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c0_q)={data*vdd} v(xcore.xarray.xr5c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c1_q)={data*vdd} v(xcore.xarray.xr5c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c2_q)={data*vdd} v(xcore.xarray.xr5c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c3_q)={data*vdd} v(xcore.xarray.xr5c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c4_q)={data*vdd} v(xcore.xarray.xr5c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c5_q)={data*vdd} v(xcore.xarray.xr5c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c6_q)={data*vdd} v(xcore.xarray.xr5c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c7_q)={data*vdd} v(xcore.xarray.xr5c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c8_q)={data*vdd} v(xcore.xarray.xr5c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c9_q)={data*vdd} v(xcore.xarray.xr5c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c10_q)={data*vdd} v(xcore.xarray.xr5c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c11_q)={data*vdd} v(xcore.xarray.xr5c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c12_q)={data*vdd} v(xcore.xarray.xr5c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c13_q)={data*vdd} v(xcore.xarray.xr5c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c14_q)={data*vdd} v(xcore.xarray.xr5c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr5c15_q)={data*vdd} v(xcore.xarray.xr5c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c0_q)={data*vdd} v(xcore.xarray.xr6c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c1_q)={data*vdd} v(xcore.xarray.xr6c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c2_q)={data*vdd} v(xcore.xarray.xr6c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c3_q)={data*vdd} v(xcore.xarray.xr6c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c4_q)={data*vdd} v(xcore.xarray.xr6c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c5_q)={data*vdd} v(xcore.xarray.xr6c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c6_q)={data*vdd} v(xcore.xarray.xr6c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c7_q)={data*vdd} v(xcore.xarray.xr6c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c8_q)={data*vdd} v(xcore.xarray.xr6c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c9_q)={data*vdd} v(xcore.xarray.xr6c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c10_q)={data*vdd} v(xcore.xarray.xr6c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c11_q)={data*vdd} v(xcore.xarray.xr6c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c12_q)={data*vdd} v(xcore.xarray.xr6c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c13_q)={data*vdd} v(xcore.xarray.xr6c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c14_q)={data*vdd} v(xcore.xarray.xr6c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr6c15_q)={data*vdd} v(xcore.xarray.xr6c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c0_q)={data*vdd} v(xcore.xarray.xr7c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c1_q)={data*vdd} v(xcore.xarray.xr7c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c2_q)={data*vdd} v(xcore.xarray.xr7c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c3_q)={data*vdd} v(xcore.xarray.xr7c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c4_q)={data*vdd} v(xcore.xarray.xr7c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c5_q)={data*vdd} v(xcore.xarray.xr7c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c6_q)={data*vdd} v(xcore.xarray.xr7c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c7_q)={data*vdd} v(xcore.xarray.xr7c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c8_q)={data*vdd} v(xcore.xarray.xr7c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c9_q)={data*vdd} v(xcore.xarray.xr7c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c10_q)={data*vdd} v(xcore.xarray.xr7c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c11_q)={data*vdd} v(xcore.xarray.xr7c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c12_q)={data*vdd} v(xcore.xarray.xr7c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c13_q)={data*vdd} v(xcore.xarray.xr7c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c14_q)={data*vdd} v(xcore.xarray.xr7c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr7c15_q)={data*vdd} v(xcore.xarray.xr7c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c0_q)={data*vdd} v(xcore.xarray.xr8c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c1_q)={data*vdd} v(xcore.xarray.xr8c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c2_q)={data*vdd} v(xcore.xarray.xr8c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c3_q)={data*vdd} v(xcore.xarray.xr8c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c4_q)={data*vdd} v(xcore.xarray.xr8c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c5_q)={data*vdd} v(xcore.xarray.xr8c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c6_q)={data*vdd} v(xcore.xarray.xr8c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c7_q)={data*vdd} v(xcore.xarray.xr8c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c8_q)={data*vdd} v(xcore.xarray.xr8c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c9_q)={data*vdd} v(xcore.xarray.xr8c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c10_q)={data*vdd} v(xcore.xarray.xr8c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c11_q)={data*vdd} v(xcore.xarray.xr8c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c12_q)={data*vdd} v(xcore.xarray.xr8c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c13_q)={data*vdd} v(xcore.xarray.xr8c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c14_q)={data*vdd} v(xcore.xarray.xr8c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr8c15_q)={data*vdd} v(xcore.xarray.xr8c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c0_q)={data*vdd} v(xcore.xarray.xr9c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c1_q)={data*vdd} v(xcore.xarray.xr9c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c2_q)={data*vdd} v(xcore.xarray.xr9c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c3_q)={data*vdd} v(xcore.xarray.xr9c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c4_q)={data*vdd} v(xcore.xarray.xr9c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c5_q)={data*vdd} v(xcore.xarray.xr9c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c6_q)={data*vdd} v(xcore.xarray.xr9c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c7_q)={data*vdd} v(xcore.xarray.xr9c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c8_q)={data*vdd} v(xcore.xarray.xr9c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c9_q)={data*vdd} v(xcore.xarray.xr9c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c10_q)={data*vdd} v(xcore.xarray.xr9c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c11_q)={data*vdd} v(xcore.xarray.xr9c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c12_q)={data*vdd} v(xcore.xarray.xr9c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c13_q)={data*vdd} v(xcore.xarray.xr9c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c14_q)={data*vdd} v(xcore.xarray.xr9c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr9c15_q)={data*vdd} v(xcore.xarray.xr9c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c0_q)={data*vdd} v(xcore.xarray.xr10c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c1_q)={data*vdd} v(xcore.xarray.xr10c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c2_q)={data*vdd} v(xcore.xarray.xr10c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c3_q)={data*vdd} v(xcore.xarray.xr10c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c4_q)={data*vdd} v(xcore.xarray.xr10c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c5_q)={data*vdd} v(xcore.xarray.xr10c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c6_q)={data*vdd} v(xcore.xarray.xr10c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c7_q)={data*vdd} v(xcore.xarray.xr10c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c8_q)={data*vdd} v(xcore.xarray.xr10c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c9_q)={data*vdd} v(xcore.xarray.xr10c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c10_q)={data*vdd} v(xcore.xarray.xr10c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c11_q)={data*vdd} v(xcore.xarray.xr10c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c12_q)={data*vdd} v(xcore.xarray.xr10c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c13_q)={data*vdd} v(xcore.xarray.xr10c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c14_q)={data*vdd} v(xcore.xarray.xr10c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr10c15_q)={data*vdd} v(xcore.xarray.xr10c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c0_q)={data*vdd} v(xcore.xarray.xr11c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c1_q)={data*vdd} v(xcore.xarray.xr11c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c2_q)={data*vdd} v(xcore.xarray.xr11c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c3_q)={data*vdd} v(xcore.xarray.xr11c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c4_q)={data*vdd} v(xcore.xarray.xr11c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c5_q)={data*vdd} v(xcore.xarray.xr11c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c6_q)={data*vdd} v(xcore.xarray.xr11c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c7_q)={data*vdd} v(xcore.xarray.xr11c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c8_q)={data*vdd} v(xcore.xarray.xr11c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c9_q)={data*vdd} v(xcore.xarray.xr11c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c10_q)={data*vdd} v(xcore.xarray.xr11c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c11_q)={data*vdd} v(xcore.xarray.xr11c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c12_q)={data*vdd} v(xcore.xarray.xr11c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c13_q)={data*vdd} v(xcore.xarray.xr11c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c14_q)={data*vdd} v(xcore.xarray.xr11c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr11c15_q)={data*vdd} v(xcore.xarray.xr11c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c0_q)={data*vdd} v(xcore.xarray.xr12c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c1_q)={data*vdd} v(xcore.xarray.xr12c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c2_q)={data*vdd} v(xcore.xarray.xr12c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c3_q)={data*vdd} v(xcore.xarray.xr12c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c4_q)={data*vdd} v(xcore.xarray.xr12c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c5_q)={data*vdd} v(xcore.xarray.xr12c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c6_q)={data*vdd} v(xcore.xarray.xr12c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c7_q)={data*vdd} v(xcore.xarray.xr12c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c8_q)={data*vdd} v(xcore.xarray.xr12c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c9_q)={data*vdd} v(xcore.xarray.xr12c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c10_q)={data*vdd} v(xcore.xarray.xr12c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c11_q)={data*vdd} v(xcore.xarray.xr12c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c12_q)={data*vdd} v(xcore.xarray.xr12c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c13_q)={data*vdd} v(xcore.xarray.xr12c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c14_q)={data*vdd} v(xcore.xarray.xr12c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr12c15_q)={data*vdd} v(xcore.xarray.xr12c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c0_q)={data*vdd} v(xcore.xarray.xr13c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c1_q)={data*vdd} v(xcore.xarray.xr13c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c2_q)={data*vdd} v(xcore.xarray.xr13c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c3_q)={data*vdd} v(xcore.xarray.xr13c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c4_q)={data*vdd} v(xcore.xarray.xr13c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c5_q)={data*vdd} v(xcore.xarray.xr13c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c6_q)={data*vdd} v(xcore.xarray.xr13c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c7_q)={data*vdd} v(xcore.xarray.xr13c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c8_q)={data*vdd} v(xcore.xarray.xr13c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c9_q)={data*vdd} v(xcore.xarray.xr13c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c10_q)={data*vdd} v(xcore.xarray.xr13c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c11_q)={data*vdd} v(xcore.xarray.xr13c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c12_q)={data*vdd} v(xcore.xarray.xr13c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c13_q)={data*vdd} v(xcore.xarray.xr13c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c14_q)={data*vdd} v(xcore.xarray.xr13c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr13c15_q)={data*vdd} v(xcore.xarray.xr13c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c0_q)={data*vdd} v(xcore.xarray.xr14c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c1_q)={data*vdd} v(xcore.xarray.xr14c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c2_q)={data*vdd} v(xcore.xarray.xr14c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c3_q)={data*vdd} v(xcore.xarray.xr14c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c4_q)={data*vdd} v(xcore.xarray.xr14c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c5_q)={data*vdd} v(xcore.xarray.xr14c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c6_q)={data*vdd} v(xcore.xarray.xr14c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c7_q)={data*vdd} v(xcore.xarray.xr14c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c8_q)={data*vdd} v(xcore.xarray.xr14c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c9_q)={data*vdd} v(xcore.xarray.xr14c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c10_q)={data*vdd} v(xcore.xarray.xr14c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c11_q)={data*vdd} v(xcore.xarray.xr14c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c12_q)={data*vdd} v(xcore.xarray.xr14c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c13_q)={data*vdd} v(xcore.xarray.xr14c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c14_q)={data*vdd} v(xcore.xarray.xr14c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr14c15_q)={data*vdd} v(xcore.xarray.xr14c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c0_q)={data*vdd} v(xcore.xarray.xr15c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c1_q)={data*vdd} v(xcore.xarray.xr15c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c2_q)={data*vdd} v(xcore.xarray.xr15c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c3_q)={data*vdd} v(xcore.xarray.xr15c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c4_q)={data*vdd} v(xcore.xarray.xr15c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c5_q)={data*vdd} v(xcore.xarray.xr15c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c6_q)={data*vdd} v(xcore.xarray.xr15c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c7_q)={data*vdd} v(xcore.xarray.xr15c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c8_q)={data*vdd} v(xcore.xarray.xr15c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c9_q)={data*vdd} v(xcore.xarray.xr15c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c10_q)={data*vdd} v(xcore.xarray.xr15c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c11_q)={data*vdd} v(xcore.xarray.xr15c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c12_q)={data*vdd} v(xcore.xarray.xr15c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c13_q)={data*vdd} v(xcore.xarray.xr15c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c14_q)={data*vdd} v(xcore.xarray.xr15c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr15c15_q)={data*vdd} v(xcore.xarray.xr15c15_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c0_q)={data*vdd} v(xcore.xarray.xr16c0_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c1_q)={data*vdd} v(xcore.xarray.xr16c1_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c2_q)={data*vdd} v(xcore.xarray.xr16c2_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c3_q)={data*vdd} v(xcore.xarray.xr16c3_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c4_q)={data*vdd} v(xcore.xarray.xr16c4_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c5_q)={data*vdd} v(xcore.xarray.xr16c5_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c6_q)={data*vdd} v(xcore.xarray.xr16c6_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c7_q)={data*vdd} v(xcore.xarray.xr16c7_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c8_q)={data*vdd} v(xcore.xarray.xr16c8_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c9_q)={data*vdd} v(xcore.xarray.xr16c9_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c10_q)={data*vdd} v(xcore.xarray.xr16c10_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c11_q)={data*vdd} v(xcore.xarray.xr16c11_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c12_q)={data*vdd} v(xcore.xarray.xr16c12_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c13_q)={data*vdd} v(xcore.xarray.xr16c13_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c14_q)={data*vdd} v(xcore.xarray.xr16c14_qb)={(1-data)*vdd}
.ic v(xcore.xarray.xr16c15_q)={data*vdd} v(xcore.xarray.xr16c15_qb)={(1-data)*vdd}
.ic v(xcore.xcol0.xsense.s)={vdd}
.ic v(xcore.xcol1.xsense.s)={vdd}
.ic v(xcore.xcol2.xsense.s)={vdd}
.ic v(xcore.xcol3.xsense.s)={vdd}
.ic v(xcore.xcol4.xsense.s)={vdd}
.ic v(xcore.xcol5.xsense.s)={vdd}
.ic v(xcore.xcol6.xsense.s)={vdd}
.ic v(xcore.xcol7.xsense.s)={vdd}
.ic v(xcore.xcol8.xsense.s)={vdd}
.ic v(xcore.xcol9.xsense.s)={vdd}
.ic v(xcore.xcol10.xsense.s)={vdd}
.ic v(xcore.xcol11.xsense.s)={vdd}
.ic v(xcore.xcol12.xsense.s)={vdd}
.ic v(xcore.xcol13.xsense.s)={vdd}
.ic v(xcore.xcol14.xsense.s)={vdd}
.ic v(xcore.xcol15.xsense.s)={vdd}
