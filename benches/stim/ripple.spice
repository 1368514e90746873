* stimulus for bench ripple: written by scripts/gen_stimulus.py, do not edit
vclk in_clk 0 pwl(0.00n 0 10.00n 0 10.10n {vdd} 20.00n {vdd} 20.10n 0 30.00n 0 30.10n {vdd} 40.00n {vdd} 40.10n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0 70.00n 0 70.10n {vdd} 80.00n {vdd} 80.10n 0 90.00n 0 90.10n {vdd} 100.00n {vdd} 100.10n 0 110.00n 0 110.10n {vdd} 120.00n {vdd} 120.10n 0 130.00n 0 130.10n {vdd} 140.00n {vdd} 140.10n 0 150.00n 0 150.10n {vdd} 160.00n {vdd} 160.10n 0 170.00n 0 170.10n {vdd} 180.00n {vdd} 180.10n 0 190.00n 0 190.10n {vdd} 200.00n {vdd} 200.10n 0 210.00n 0 210.10n {vdd} 220.00n {vdd} 220.10n 0 230.00n 0 230.10n {vdd} 240.00n {vdd} 240.10n 0 250.00n 0 250.10n {vdd} 260.00n {vdd} 260.10n 0 270.00n 0 270.10n {vdd} 280.00n {vdd} 280.10n 0 290.00n 0 290.10n {vdd} 300.00n {vdd} 300.10n 0 310.00n 0 310.10n {vdd} 320.00n {vdd} 320.10n 0 330.00n 0 330.10n {vdd} 340.00n {vdd} 340.10n 0 350.00n 0 350.10n {vdd} 360.00n {vdd} 360.10n 0 370.00n 0 370.10n {vdd} 380.00n {vdd} 380.10n 0 390.00n 0 390.10n {vdd} 400.00n {vdd} 400.10n 0 410.00n 0 410.10n {vdd} 420.00n {vdd} 420.10n 0 430.00n 0 430.10n {vdd} 440.00n {vdd} 440.10n 0)
vcen in_cen 0 pwl(0.00n {vdd} 300.00n {vdd} 300.10n 0 420.00n 0 420.10n {vdd})
vwen in_wen 0 pwl(0.00n {vdd} 300.00n {vdd} 300.10n 0 320.00n 0 320.10n {vdd} 340.00n {vdd} 340.10n 0 360.00n 0 360.10n {vdd})
va0 in_a0 0 pwl(0.00n 0 340.00n 0 340.10n {vdd} 360.00n {vdd} 360.10n 0 380.00n 0 380.10n {vdd} 400.00n {vdd} 400.10n 0)
va1 in_a1 0 pwl(0.00n 0)
va2 in_a2 0 pwl(0.00n 0)
va3 in_a3 0 pwl(0.00n 0)
vd0 in_d0 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd1 in_d1 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd2 in_d2 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd3 in_d3 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd4 in_d4 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd5 in_d5 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd6 in_d6 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd7 in_d7 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd8 in_d8 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd9 in_d9 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd10 in_d10 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd11 in_d11 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd12 in_d12 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd13 in_d13 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd14 in_d14 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vd15 in_d15 0 pwl(0.00n 0 340.00n 0 340.10n {vdd})
vrst_n in_rst_n 0 pwl(0.00n 0 20.00n 0 20.10n {vdd})
vcal_req in_cal_req 0 pwl(0.00n 0)
.param t_end=450.00n
.param t_first_edge=310.00n
