* tulse_ctrl: input registers, cycle timing and the dummy decoder paths
.subckt tulse_ctrl CLK CEN WEN A0 A1 A2 A3 CALSEL SAE AR0 AR1 AR2 AR3 CALSELR
+ PRE_N WLEN RWL WE VDD VSS

* input registers
* CEN and WEN are also stored inverted, so that every select reaches the cycle gates
* straight from a register, well ahead of clkd.
xicen CEN cen_in VDD VSS tulse_inv
xiwen WEN wen_in VDD VSS tulse_inv
xrcen CLK cen_in cen_n VDD VSS tulse_dff
xrwen CLK WEN wen_r VDD VSS tulse_dff
xrwenn CLK wen_in wen_n VDD VSS tulse_dff
xra0 CLK A0 AR0 VDD VSS tulse_dff
xra1 CLK A1 AR1 VDD VSS tulse_dff
xra2 CLK A2 AR2 VDD VSS tulse_dff
xra3 CLK A3 AR3 VDD VSS tulse_dff
xrcal CLK CALSEL CALSELR VDD VSS tulse_dff

* delayed clock
* clkd must trail the registers' clock-to-Q, or a cycle starts for a moment on the
* previous cycle's CEN and WEN (a WE pulse at the start of a read after a write).
xck1 CLK ck1 VDD VSS tulse_inv wn=0.42 wp=0.84 $ light CLK load
xck2 ck1 ck2 VDD VSS tulse_inv wn=0.42 wp=0.84 len_n=0.3 len_p=0.3 $ long for delay
xck3 ck2 ck3 VDD VSS tulse_inv wn=0.42 wp=0.84 len_n=0.3 len_p=0.3 $ long for delay
xck4 ck3 ck4 VDD VSS tulse_inv wn=0.42 wp=0.84 len_n=0.3 len_p=0.3 $ long for delay
xck5 ck4 clkd_n VDD VSS tulse_inv wn=0.42 wp=0.84 len_n=0.3 len_p=0.3 $ long for delay
xck6 clkd_n clkd VDD VSS tulse_inv wn=0.84 wp=1.68 $ two gate loads

* cycle enables, the read one cut by done
xrd clkd cen_n wen_r done_n rd_n VDD VSS tulse_nand4 wn=1.68 wp=1.26 $ RWL inverter and the delay pair
xwr clkd cen_n wen_n wr_n VDD VSS tulse_nand3 wn=1.5 wp=1.5 $ drives the WLEN and WE gates
* Reads reach the decoder two long-channel stages after RWL sees the read enable. Without them the
* chain from RWL to SAE outlasted the lead by 0.17-0.30 ns and no replica load let a code fail at ss.
xrdd1 rd_n rd_d1 VDD VSS tulse_inv wn=0.42 wp=0.84 len_n=0.3 len_p=0.3 $ long for delay
xrdd2 rd_d1 rd_dly_n VDD VSS tulse_inv wn=0.84 wp=1.68 $ the 4 um WLEN gate and the PRE_N NAND
xwlen rd_dly_n wr_n WLEN VDD VSS tulse_nand2 wn=2 wp=2 $ seven NAND3 inputs and 10 fF
cw_wlen WLEN VSS 10f

* read end latch, set by SAE, cleared while CLK is low
xdonen SAE done done_n VDD VSS tulse_nor2
xdone done_n clkd_n done VDD VSS tulse_nor2

* replica wordline, launched from the read enable ahead of the decoder
* RWL leads WL by the delay pair, WLEN, the predecoder and the row driver (0.45 ns at tt, 0.7-0.9 ns
* at ss), about the replica's wordline gates, detector and SAE driver, so that logic cancels logic.
xrwl rd_n RWL VDD VSS tulse_inv wn=1 wp=2 $ replica precharge gate, five gate loads
cw_rwl RWL VSS 5f

* dummy wordline for the write end, the same copy
xdpbn WLEN wen_n cen_n dpb_n VDD VSS tulse_nand3 wn=0.84 wp=0.84 $ as the predecode NAND
xdpb dpb_n dpb VDD VSS tulse_inv wn=0.84 wp=1.68 $ as the predecode inverter
xdpl1 dpb VSS dpl1 VDD VSS tulse_nand2 wn=0.84 wp=0.84 $ other three row gates
xdpl2 dpb VSS dpl2 VDD VSS tulse_nand2 wn=0.84 wp=0.84
xdpl3 dpb VSS dpl3 VDD VSS tulse_nand2 wn=0.84 wp=0.84
cw_dpb dpb VSS 5f
xdwln dpb VDD dwl_n VDD VSS tulse_nand2 wn=0.84 wp=0.84 $ as the row NAND
xdwl dwl_n DWL VDD VSS tulse_inv wn=1 wp=2 $ as the WL driver
xdwlload DWL VSS tulse_wl_load
cw_dwl DWL VSS 8f

* write enable, held until the dummy wordline is low
* The detector trips low, so that every real wordline is well off before WE falls.
xdwlo DWL dwl_off VDD VSS tulse_inv wn=1 wp=0.42 len_p=0.3 $ low trip
xwe dwl_off wr_n WE VDD VSS tulse_nand2 wn=3 wp=3 $ 16 write drivers, decoder, 15 fF

* dummy WWL, a copy of the decoder's WE path with a WWL's load
xdwwn WE VDD VDD dww_n VDD VSS tulse_nand3 wn=0.84 wp=0.84 $ as the WE predecode NAND
xdww dww_n dww VDD VSS tulse_inv wn=1 wp=2 $ as the WE predecode inverter
xdwwl1 dww VSS dwwl1 VDD VSS tulse_nand2 wn=1.5 wp=1.5 $ other three WWL stages
xdwwl2 dww VSS dwwl2 VDD VSS tulse_nand2 wn=1.5 wp=1.5
xdwwl3 dww VSS dwwl3 VDD VSS tulse_nand2 wn=1.5 wp=1.5
cw_dww dww VSS 5f
xdwwl dww VDD DWWL VDD VSS tulse_nand2 wn=1.5 wp=1.5 $ as the WWL stage
xdwwlload DWWL VSS tulse_wwl_load
cw_dwwl DWWL VSS 16f

* precharge off while a cycle runs, on again after SAE, or after the dummy WWL is high
* The dummy WWL detector trips high, so that PRE_N waits for a WWL that is nearly up.
xdwwlo DWWL dwwl_low VDD VSS tulse_inv wn=0.42 wp=2 len_n=0.3 $ high trip
xdwwd1 dwwl_low dwwd1 VDD VSS tulse_inv $ margin
xdwwd2 dwwd1 dwwl_wait VDD VSS tulse_inv $ margin
xpen rd_dly_n wr_n pre_en VDD VSS tulse_nand2 $ unloaded copy of WLEN; RWL turns PRE_N off first
xprd pre_en RWL SAE pre_rd VDD VSS tulse_nor3 wn=0.84 wp=2 $ fast fall starts the cycle
xpwr WE dwwl_wait pre_wr VDD VSS tulse_nor2
xpre pre_rd pre_wr PRE_N VDD VSS tulse_nand2 wn=3 wp=4 $ 17 precharge gates and 15 fF
.ends tulse_ctrl
