* Segcal calibration logic and bench search through d_cosim

.include cal_bridges.inc

* sense the search's start and pace at half supply
atrim_sense [search_start search_slow] [search_d_start search_d_slow] bridge_sense

* run the logic and the search in one Icarus instance
atrim_logic [cal_d_clk cal_d_rst_n cal_d_start cal_d_hit cal_d_thr0 cal_d_thr1 cal_d_thr2 cal_d_thr3 cal_d_thr4
+ search_d_start search_d_slow]
+ [cal_d_trimp0 cal_d_trimp1 cal_d_trimp2 cal_d_trimp3 cal_d_trimp4 cal_d_trimp5
+ cal_d_trimn0 cal_d_trimn1 cal_d_trimn2 cal_d_trimn3 cal_d_trimn4 cal_d_trimn5
+ cal_d_code0 cal_d_code1 cal_d_code2 cal_d_code3 cal_d_code4 cal_d_busy
+ search_d0 search_d1 search_d2 search_d3 search_d4 search_d5 search_d6 search_d7 search_d_busy search_d_done]
+ trim_logic

* give the search code as 0 or 1 for the bench's own level source
atrim_code [search_d0 search_d1 search_d2 search_d3 search_d4 search_d5 search_d6 search_d7 search_d_busy search_d_done]
+ [search0 search1 search2 search3 search4 search5 search6 search7 search_busy search_done]
+ bridge_level
