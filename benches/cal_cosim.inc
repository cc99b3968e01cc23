* Segcal trim search through d_cosim

.include cal_bridges.inc

* run the logic in Icarus
* The node lists follow the index order of the wrapper's input and output vectors.
acal_logic [cal_d_clk cal_d_rst_n cal_d_start cal_d_hit cal_d_thr0 cal_d_thr1 cal_d_thr2 cal_d_thr3 cal_d_thr4]
+ [cal_d_trimp0 cal_d_trimp1 cal_d_trimp2 cal_d_trimp3 cal_d_trimp4 cal_d_trimp5
+ cal_d_trimn0 cal_d_trimn1 cal_d_trimn2 cal_d_trimn3 cal_d_trimn4 cal_d_trimn5
+ cal_d_code0 cal_d_code1 cal_d_code2 cal_d_code3 cal_d_code4 cal_d_busy]
+ cal_logic
