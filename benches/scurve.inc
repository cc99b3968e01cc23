* Segcal calibration logic and charge bisection through d_cosim

.include cal_bridges.inc

* run the logic and the sequencer in one Icarus instance
ascurve_logic [cal_d_clk cal_d_rst_n cal_d_start cal_d_hit cal_d_thr0 cal_d_thr1 cal_d_thr2 cal_d_thr3 cal_d_thr4]
+ [cal_d_trimp0 cal_d_trimp1 cal_d_trimp2 cal_d_trimp3 cal_d_trimp4 cal_d_trimp5
+ cal_d_trimn0 cal_d_trimn1 cal_d_trimn2 cal_d_trimn3 cal_d_trimn4 cal_d_trimn5
+ cal_d_code0 cal_d_code1 cal_d_code2 cal_d_code3 cal_d_code4 cal_d_busy
+ seq_d_released seq_d_window charge_d0 charge_d1 charge_d2 charge_d3 charge_d4 charge_d5 charge_d6
+ seq_d_sign seq_d_done]
+ scurve_logic

* drive the amplifier reset with the 100 ps edges of the channel bench
* The line is inverted, so the amplifier is in reset at the operating point.
ascurve_reset [seq_d_released] [seq_rst] bridge_reset
Rrst seq_rst rst {rcontrol}

* give the pulse window its 1 ns edges, and the code, sign and done as 0 or 1
ascurve_window [seq_d_window] [window] bridge_window
ascurve_code [charge_d0 charge_d1 charge_d2 charge_d3 charge_d4 charge_d5 charge_d6 seq_d_sign seq_d_done]
+ [charge0 charge1 charge2 charge3 charge4 charge5 charge6 seq_sign seq_done]
+ bridge_level
