* stimulus for bench sim: written by scripts/gen_stimulus.py, do not edit
vclk in_clk 0 pwl(0.00n 0 10.00n 0 10.10n {vdd} 20.00n {vdd} 20.10n 0 30.00n 0 30.10n {vdd} 40.00n {vdd} 40.10n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0 70.00n 0 70.10n {vdd} 80.00n {vdd} 80.10n 0 90.00n 0 90.10n {vdd} 100.00n {vdd} 100.10n 0 110.00n 0 110.10n {vdd} 120.00n {vdd} 120.10n 0 130.00n 0 130.10n {vdd} 140.00n {vdd} 140.10n 0 150.00n 0 150.10n {vdd} 160.00n {vdd} 160.10n 0 170.00n 0 170.10n {vdd} 180.00n {vdd} 180.10n 0 190.00n 0 190.10n {vdd} 200.00n {vdd} 200.10n 0 210.00n 0 210.10n {vdd} 220.00n {vdd} 220.10n 0 230.00n 0 230.10n {vdd} 240.00n {vdd} 240.10n 0 250.00n 0 250.10n {vdd} 260.00n {vdd} 260.10n 0 270.00n 0 270.10n {vdd} 280.00n {vdd} 280.10n 0 290.00n 0 290.10n {vdd} 300.00n {vdd} 300.10n 0 310.00n 0 310.10n {vdd} 320.00n {vdd} 320.10n 0 330.00n 0 330.10n {vdd} 340.00n {vdd} 340.10n 0 350.00n 0 350.10n {vdd} 360.00n {vdd} 360.10n 0 370.00n 0 370.10n {vdd} 380.00n {vdd} 380.10n 0 390.00n 0 390.10n {vdd} 400.00n {vdd} 400.10n 0 410.00n 0 410.10n {vdd} 420.00n {vdd} 420.10n 0 430.00n 0 430.10n {vdd} 440.00n {vdd} 440.10n 0 450.00n 0 450.10n {vdd} 460.00n {vdd} 460.10n 0 470.00n 0 470.10n {vdd} 480.00n {vdd} 480.10n 0 490.00n 0 490.10n {vdd} 500.00n {vdd} 500.10n 0 510.00n 0 510.10n {vdd} 520.00n {vdd} 520.10n 0 530.00n 0 530.10n {vdd} 540.00n {vdd} 540.10n 0 550.00n 0 550.10n {vdd} 560.00n {vdd} 560.10n 0 570.00n 0 570.10n {vdd} 580.00n {vdd} 580.10n 0 590.00n 0 590.10n {vdd} 600.00n {vdd} 600.10n 0 610.00n 0 610.10n {vdd} 620.00n {vdd} 620.10n 0 630.00n 0 630.10n {vdd} 640.00n {vdd} 640.10n 0 650.00n 0 650.10n {vdd} 660.00n {vdd} 660.10n 0 670.00n 0 670.10n {vdd} 680.00n {vdd} 680.10n 0)
vcen in_cen 0 pwl(0.00n {vdd} 20.00n {vdd} 20.10n 0 660.00n 0 660.10n {vdd})
vwen in_wen 0 pwl(0.00n {vdd} 20.00n {vdd} 20.10n 0 340.00n 0 340.10n {vdd})
vcalsel in_calsel 0 pwl(0.00n 0)
va0 in_a0 0 pwl(0.00n 0 40.00n 0 40.10n {vdd} 60.00n {vdd} 60.10n 0 80.00n 0 80.10n {vdd} 100.00n {vdd} 100.10n 0 120.00n 0 120.10n {vdd} 140.00n {vdd} 140.10n 0 160.00n 0 160.10n {vdd} 180.00n {vdd} 180.10n 0 200.00n 0 200.10n {vdd} 220.00n {vdd} 220.10n 0 240.00n 0 240.10n {vdd} 260.00n {vdd} 260.10n 0 280.00n 0 280.10n {vdd} 300.00n {vdd} 300.10n 0 320.00n 0 320.10n {vdd} 340.00n {vdd} 340.10n 0 360.00n 0 360.10n {vdd} 380.00n {vdd} 380.10n 0 400.00n 0 400.10n {vdd} 420.00n {vdd} 420.10n 0 440.00n 0 440.10n {vdd} 460.00n {vdd} 460.10n 0 480.00n 0 480.10n {vdd} 500.00n {vdd} 500.10n 0 520.00n 0 520.10n {vdd} 540.00n {vdd} 540.10n 0 560.00n 0 560.10n {vdd} 580.00n {vdd} 580.10n 0 600.00n 0 600.10n {vdd} 620.00n {vdd} 620.10n 0 640.00n 0 640.10n {vdd})
va1 in_a1 0 pwl(0.00n 0 60.00n 0 60.10n {vdd} 100.00n {vdd} 100.10n 0 140.00n 0 140.10n {vdd} 180.00n {vdd} 180.10n 0 220.00n 0 220.10n {vdd} 260.00n {vdd} 260.10n 0 300.00n 0 300.10n {vdd} 340.00n {vdd} 340.10n 0 380.00n 0 380.10n {vdd} 420.00n {vdd} 420.10n 0 460.00n 0 460.10n {vdd} 500.00n {vdd} 500.10n 0 540.00n 0 540.10n {vdd} 580.00n {vdd} 580.10n 0 620.00n 0 620.10n {vdd})
va2 in_a2 0 pwl(0.00n 0 100.00n 0 100.10n {vdd} 180.00n {vdd} 180.10n 0 260.00n 0 260.10n {vdd} 340.00n {vdd} 340.10n 0 420.00n 0 420.10n {vdd} 500.00n {vdd} 500.10n 0 580.00n 0 580.10n {vdd})
va3 in_a3 0 pwl(0.00n 0 180.00n 0 180.10n {vdd} 340.00n {vdd} 340.10n 0 500.00n 0 500.10n {vdd})
vd0 in_d0 0 pwl(0.00n 0 40.00n 0 40.10n {vdd} 60.00n {vdd} 60.10n 0 80.00n 0 80.10n {vdd} 100.00n {vdd} 100.10n 0 120.00n 0 120.10n {vdd} 140.00n {vdd} 140.10n 0 160.00n 0 160.10n {vdd} 180.00n {vdd} 180.10n 0 200.00n 0 200.10n {vdd} 220.00n {vdd} 220.10n 0 240.00n 0 240.10n {vdd} 260.00n {vdd} 260.10n 0 280.00n 0 280.10n {vdd} 300.00n {vdd} 300.10n 0 320.00n 0 320.10n {vdd})
vd1 in_d1 0 pwl(0.00n 0 40.00n 0 40.10n {vdd} 80.00n {vdd} 80.10n 0 120.00n 0 120.10n {vdd} 160.00n {vdd} 160.10n 0 200.00n 0 200.10n {vdd} 240.00n {vdd} 240.10n 0 280.00n 0 280.10n {vdd} 320.00n {vdd} 320.10n 0)
vd2 in_d2 0 pwl(0.00n 0 20.00n 0 20.10n {vdd} 60.00n {vdd} 60.10n 0 80.00n 0 80.10n {vdd} 100.00n {vdd} 100.10n 0 140.00n 0 140.10n {vdd} 160.00n {vdd} 160.10n 0 180.00n 0 180.10n {vdd} 220.00n {vdd} 220.10n 0 240.00n 0 240.10n {vdd} 260.00n {vdd} 260.10n 0 300.00n 0 300.10n {vdd} 320.00n {vdd} 320.10n 0)
vd3 in_d3 0 pwl(0.00n 0 20.00n 0 20.10n {vdd} 40.00n {vdd} 40.10n 0 60.00n 0 60.10n {vdd} 100.00n {vdd} 100.10n 0 120.00n 0 120.10n {vdd} 160.00n {vdd} 160.10n 0 200.00n 0 200.10n {vdd} 220.00n {vdd} 220.10n 0 260.00n 0 260.10n {vdd} 280.00n {vdd} 280.10n 0 320.00n 0 320.10n {vdd})
vd4 in_d4 0 pwl(0.00n 0 20.00n 0 20.10n {vdd} 60.00n {vdd} 60.10n 0 80.00n 0 80.10n {vdd} 120.00n {vdd} 120.10n 0 140.00n 0 140.10n {vdd} 180.00n {vdd} 180.10n 0 200.00n 0 200.10n {vdd} 240.00n {vdd} 240.10n 0 260.00n 0 260.10n {vdd} 300.00n {vdd} 300.10n 0 320.00n 0 320.10n {vdd})
vd5 in_d5 0 pwl(0.00n 0 20.00n 0 20.10n {vdd} 80.00n {vdd} 80.10n 0 120.00n 0 120.10n {vdd} 200.00n {vdd} 200.10n 0 240.00n 0 240.10n {vdd} 320.00n {vdd} 320.10n 0)
vd6 in_d6 0 pwl(0.00n 0 80.00n 0 80.10n {vdd} 100.00n {vdd} 100.10n 0 120.00n 0 120.10n {vdd} 220.00n {vdd} 220.10n 0 320.00n 0 320.10n {vdd})
vd7 in_d7 0 pwl(0.00n 0 120.00n 0 120.10n {vdd} 180.00n {vdd} 180.10n 0 220.00n 0 220.10n {vdd} 320.00n {vdd} 320.10n 0)
vd8 in_d8 0 pwl(0.00n 0 40.00n 0 40.10n {vdd} 60.00n {vdd} 60.10n 0 80.00n 0 80.10n {vdd} 100.00n {vdd} 100.10n 0 120.00n 0 120.10n {vdd} 140.00n {vdd} 140.10n 0 160.00n 0 160.10n {vdd} 180.00n {vdd} 180.10n 0 200.00n 0 200.10n {vdd} 240.00n {vdd} 240.10n 0 260.00n 0 260.10n {vdd} 280.00n {vdd} 280.10n 0 300.00n 0 300.10n {vdd} 320.00n {vdd} 320.10n 0)
vd9 in_d9 0 pwl(0.00n 0 20.00n 0 20.10n {vdd} 40.00n {vdd} 40.10n 0 80.00n 0 80.10n {vdd} 120.00n {vdd} 120.10n 0 160.00n 0 160.10n {vdd} 200.00n {vdd} 200.10n 0 260.00n 0 260.10n {vdd} 300.00n {vdd} 300.10n 0)
vd10 in_d10 0 pwl(0.00n 0 40.00n 0 40.10n {vdd} 120.00n {vdd} 120.10n 0 200.00n 0 200.10n {vdd} 300.00n {vdd} 300.10n 0)
vd11 in_d11 0 pwl(0.00n 0 20.00n 0 20.10n {vdd} 60.00n {vdd} 60.10n 0 80.00n 0 80.10n {vdd} 100.00n {vdd} 100.10n 0 120.00n 0 120.10n {vdd} 140.00n {vdd} 140.10n 0 160.00n 0 160.10n {vdd} 180.00n {vdd} 180.10n 0 220.00n 0 220.10n {vdd} 240.00n {vdd} 240.10n 0 260.00n 0 260.10n {vdd} 280.00n {vdd} 280.10n 0 300.00n 0 300.10n {vdd} 320.00n {vdd} 320.10n 0)
vd12 in_d12 0 pwl(0.00n 0 20.00n 0 20.10n {vdd} 80.00n {vdd} 80.10n 0 120.00n 0 120.10n {vdd} 160.00n {vdd} 160.10n 0 200.00n 0 200.10n {vdd} 240.00n {vdd} 240.10n 0 280.00n 0 280.10n {vdd} 320.00n {vdd} 320.10n 0)
vd13 in_d13 0 pwl(0.00n 0 40.00n 0 40.10n {vdd} 60.00n {vdd} 60.10n 0 140.00n 0 140.10n {vdd} 220.00n {vdd} 220.10n 0 300.00n 0 300.10n {vdd})
vd14 in_d14 0 pwl(0.00n 0 20.00n 0 20.10n {vdd} 60.00n {vdd} 60.10n 0 80.00n 0 80.10n {vdd} 120.00n {vdd} 120.10n 0 140.00n 0 140.10n {vdd} 160.00n {vdd} 160.10n 0 180.00n 0 180.10n {vdd} 200.00n {vdd} 200.10n 0 220.00n 0 220.10n {vdd} 240.00n {vdd} 240.10n 0 280.00n 0 280.10n {vdd} 300.00n {vdd} 300.10n 0 320.00n 0 320.10n {vdd})
vd15 in_d15 0 pwl(0.00n 0 80.00n 0 80.10n {vdd} 140.00n {vdd} 140.10n 0 200.00n 0 200.10n {vdd} 240.00n {vdd} 240.10n 0 300.00n 0 300.10n {vdd})
.param t_end=690.00n
