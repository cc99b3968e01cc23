* Segcal bench searches through d_cosim

* sense the clock, reset, start and the three hit lines at half supply
asearch_sense [search_clk search_rst_n search_start hit_a hit_b hit_c]
+ [search_d_clk search_d_rst_n search_d_start search_d_hit_a search_d_hit_b search_d_hit_c]
+ bridge_sense

* run the three searches in one Icarus instance
asearch_logic [search_d_clk search_d_rst_n search_d_start search_d_hit_a search_d_hit_b search_d_hit_c]
+ [code_d_a0 code_d_a1 code_d_a2 code_d_a3 code_d_a4 code_d_a5 code_d_a6 code_d_a7 busy_d_a
+ code_d_b0 code_d_b1 code_d_b2 code_d_b3 code_d_b4 code_d_b5 code_d_b6 code_d_b7 busy_d_b
+ code_d_c0 code_d_c1 code_d_c2 code_d_c3 code_d_c4 code_d_c5 code_d_c6 code_d_c7 busy_d_c]
+ search_logic

* give the codes as 0 or 1 for the bench's own level sources
asearch_code [code_d_a0 code_d_a1 code_d_a2 code_d_a3 code_d_a4 code_d_a5 code_d_a6 code_d_a7 busy_d_a
+ code_d_b0 code_d_b1 code_d_b2 code_d_b3 code_d_b4 code_d_b5 code_d_b6 code_d_b7 busy_d_b
+ code_d_c0 code_d_c1 code_d_c2 code_d_c3 code_d_c4 code_d_c5 code_d_c6 code_d_c7 busy_d_c]
+ [code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6 code_a7 busy_a
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 code_b7 busy_b
+ code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 code_c7 busy_c]
+ bridge_level

* levels of the three codes, 0 at code 128
Blevel_a level_a 0 v=v(code_a0)+2*v(code_a1)+4*v(code_a2)+8*v(code_a3)+16*v(code_a4)+32*v(code_a5)+64*v(code_a6)+128*v(code_a7)-128
Blevel_b level_b 0 v=v(code_b0)+2*v(code_b1)+4*v(code_b2)+8*v(code_b3)+16*v(code_b4)+32*v(code_b5)+64*v(code_b6)+128*v(code_b7)-128
Blevel_c level_c 0 v=v(code_c0)+2*v(code_c1)+4*v(code_c2)+8*v(code_c3)+16*v(code_c4)+32*v(code_c5)+64*v(code_c6)+128*v(code_c7)-128
