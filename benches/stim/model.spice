* stimulus for bench model: written by scripts/gen_stimulus.py, do not edit
vclk in_clk 0 pwl(0.00n 0 10.00n 0 10.10n {vdd} 20.00n {vdd} 20.10n 0 30.00n 0 30.10n {vdd} 40.00n {vdd} 40.10n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0 70.00n 0 70.10n {vdd} 80.00n {vdd} 80.10n 0)
vcen in_cen 0 pwl(0.00n {vdd} 20.00n {vdd} 20.10n 0 60.00n 0 60.10n {vdd})
vwen in_wen 0 pwl(0.00n {vdd} 20.00n {vdd} 20.10n 0 40.00n 0 40.10n {vdd})
vcalsel in_calsel 0 pwl(0.00n 0)
va0 in_a0 0 pwl(0.00n 0)
va1 in_a1 0 pwl(0.00n 0)
va2 in_a2 0 pwl(0.00n 0)
va3 in_a3 0 pwl(0.00n 0)
vd0 in_d0 0 pwl(0.00n 0)
vd1 in_d1 0 pwl(0.00n 0)
vd2 in_d2 0 pwl(0.00n 0)
vd3 in_d3 0 pwl(0.00n 0)
vd4 in_d4 0 pwl(0.00n 0)
vd5 in_d5 0 pwl(0.00n 0)
vd6 in_d6 0 pwl(0.00n 0)
vd7 in_d7 0 pwl(0.00n 0)
vd8 in_d8 0 pwl(0.00n 0)
vd9 in_d9 0 pwl(0.00n 0)
vd10 in_d10 0 pwl(0.00n 0)
vd11 in_d11 0 pwl(0.00n 0)
vd12 in_d12 0 pwl(0.00n 0)
vd13 in_d13 0 pwl(0.00n 0)
vd14 in_d14 0 pwl(0.00n 0)
vd15 in_d15 0 pwl(0.00n 0)
.param t_end=90.00n
