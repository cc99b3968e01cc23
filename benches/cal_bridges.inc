* Segcal calibration logic lines to and from d_cosim

* sense the logic inputs
acal_sense [cal_clk cal_rst_n cal_start hit thr0 thr1 thr2 thr3 thr4]
+ [cal_d_clk cal_d_rst_n cal_d_start cal_d_hit cal_d_thr0 cal_d_thr1 cal_d_thr2 cal_d_thr3 cal_d_thr4]
+ bridge_sense

* drive the trim, code and busy lines
acal_drive [cal_d_trimp0 cal_d_trimp1 cal_d_trimp2 cal_d_trimp3 cal_d_trimp4 cal_d_trimp5
+ cal_d_trimn0 cal_d_trimn1 cal_d_trimn2 cal_d_trimn3 cal_d_trimn4 cal_d_trimn5
+ cal_d_code0 cal_d_code1 cal_d_code2 cal_d_code3 cal_d_code4 cal_d_busy]
+ [cal_trimp0 cal_trimp1 cal_trimp2 cal_trimp3 cal_trimp4 cal_trimp5
+ cal_trimn0 cal_trimn1 cal_trimn2 cal_trimn3 cal_trimn4 cal_trimn5
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_busy]
+ bridge_drive
