* Segcal calibration logic lines

* clock, reset and start
* cal=0 holds start low, so the banks stay empty.
Rclk_cal clk cal_clk 100
Vrstn rstn_s 0 pwl(0 0 {trstn} 0 {trstn+50p} {vdd})
Rrstn rstn_s cal_rst_n 1k
Vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+50p} {cal*vdd} {tstart+10n} {cal*vdd} {tstart+10.05n} 0)
Rstart start_s cal_start 1k

* threshold code
Vthr0 thr0_s 0 {vdd*(floor(thr_code/1)-2*floor(thr_code/2))}
Vthr1 thr1_s 0 {vdd*(floor(thr_code/2)-2*floor(thr_code/4))}
Vthr2 thr2_s 0 {vdd*(floor(thr_code/4)-2*floor(thr_code/8))}
Vthr3 thr3_s 0 {vdd*(floor(thr_code/8)-2*floor(thr_code/16))}
Vthr4 thr4_s 0 {vdd*(floor(thr_code/16)-2*floor(thr_code/32))}
Rthr0 thr0_s thr0 1k
Rthr1 thr1_s thr1 1k
Rthr2 thr2_s thr2 1k
Rthr3 thr3_s thr3 1k
Rthr4 thr4_s thr4 1k

* logic outputs through their drive resistance
Rtp0 cal_trimp0 trimp0 500
Rtp1 cal_trimp1 trimp1 500
Rtp2 cal_trimp2 trimp2 500
Rtp3 cal_trimp3 trimp3 500
Rtp4 cal_trimp4 trimp4 500
Rtp5 cal_trimp5 trimp5 500
Rtn0 cal_trimn0 trimn0 500
Rtn1 cal_trimn1 trimn1 500
Rtn2 cal_trimn2 trimn2 500
Rtn3 cal_trimn3 trimn3 500
Rtn4 cal_trimn4 trimn4 500
Rtn5 cal_trimn5 trimn5 500
Rc0 cal_code0 code0 500
Rc1 cal_code1 code1 500
Rc2 cal_code2 code2 500
Rc3 cal_code3 code3 500
Rc4 cal_code4 code4 500
