* Segcal latch trip search through d_cosim

* Sense the clock, reset, start and hit at half supply
alatch_sense [search_clk search_rst_n search_start hit]
+ [search_d_clk search_d_rst_n search_d_start search_d_hit]
+ latch_sense
.model latch_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Run the search in Icarus
alatch_search [search_d_clk search_d_rst_n search_d_start search_d_hit]
+ [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6 busy_d]
+ latch_search
.model latch_search d_cosim simulation="ivlng" sim_args=["./scurve_latch_cosim.vvp"] delay=50p

* Give the code and busy as 0 or 1 for the bench's level source
alatch_code [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6 busy_d]
+ [code0 code1 code2 code3 code4 code5 code6 search_busy]
+ latch_level
.model latch_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p

* Level of the code, 0 at code 64
Blevel level 0 v=v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6)-64
