* TULSE core inputs straight from the bench sources through kit buffers, fixed replica code

* input buffers
xbuf_cen in_cen 0 0 vddx vddx cen sky130_fd_sc_hd__buf_4
xbuf_wen in_wen 0 0 vddx vddx wen sky130_fd_sc_hd__buf_4
xbuf_calsel in_calsel 0 0 vddx vddx calsel sky130_fd_sc_hd__buf_4
xbuf_a0 in_a0 0 0 vddx vddx a0 sky130_fd_sc_hd__buf_4
xbuf_a1 in_a1 0 0 vddx vddx a1 sky130_fd_sc_hd__buf_4
xbuf_a2 in_a2 0 0 vddx vddx a2 sky130_fd_sc_hd__buf_4
xbuf_a3 in_a3 0 0 vddx vddx a3 sky130_fd_sc_hd__buf_4
xbuf_d0 in_d0 0 0 vddx vddx d0 sky130_fd_sc_hd__buf_4
xbuf_d1 in_d1 0 0 vddx vddx d1 sky130_fd_sc_hd__buf_4
xbuf_d2 in_d2 0 0 vddx vddx d2 sky130_fd_sc_hd__buf_4
xbuf_d3 in_d3 0 0 vddx vddx d3 sky130_fd_sc_hd__buf_4
xbuf_d4 in_d4 0 0 vddx vddx d4 sky130_fd_sc_hd__buf_4
xbuf_d5 in_d5 0 0 vddx vddx d5 sky130_fd_sc_hd__buf_4
xbuf_d6 in_d6 0 0 vddx vddx d6 sky130_fd_sc_hd__buf_4
xbuf_d7 in_d7 0 0 vddx vddx d7 sky130_fd_sc_hd__buf_4
xbuf_d8 in_d8 0 0 vddx vddx d8 sky130_fd_sc_hd__buf_4
xbuf_d9 in_d9 0 0 vddx vddx d9 sky130_fd_sc_hd__buf_4
xbuf_d10 in_d10 0 0 vddx vddx d10 sky130_fd_sc_hd__buf_4
xbuf_d11 in_d11 0 0 vddx vddx d11 sky130_fd_sc_hd__buf_4
xbuf_d12 in_d12 0 0 vddx vddx d12 sky130_fd_sc_hd__buf_4
xbuf_d13 in_d13 0 0 vddx vddx d13 sky130_fd_sc_hd__buf_4
xbuf_d14 in_d14 0 0 vddx vddx d14 sky130_fd_sc_hd__buf_4
xbuf_d15 in_d15 0 0 vddx vddx d15 sky130_fd_sc_hd__buf_4

* replica code, static
vcode0 in_code0 0 {vdd*floor(code/1)-2*vdd*floor(code/2)}
xbuf_code0 in_code0 0 0 vddx vddx code0 sky130_fd_sc_hd__buf_4
vcode1 in_code1 0 {vdd*floor(code/2)-2*vdd*floor(code/4)}
xbuf_code1 in_code1 0 0 vddx vddx code1 sky130_fd_sc_hd__buf_4
vcode2 in_code2 0 {vdd*floor(code/4)-2*vdd*floor(code/8)}
xbuf_code2 in_code2 0 0 vddx vddx code2 sky130_fd_sc_hd__buf_4
