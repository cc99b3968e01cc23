# Repeated search missed setup behind the hit flag

**Seen.** The first repeated search met its testbench, but the stock OpenROAD flow gave -2.50 ns of setup slack at the slow Liberty corner, with 37 endpoints failing and the worst path from hit to trim_n[1] (flow of 2026-12-23). The single search had met setup by only 43 ps with the same constraints.

**Cause.** hit comes from the latch's SR latch about 4 ns after the rising edge (input delay 4.0 ns), and the registers take the falling edge 5 ns after it. SG13G2 has no falling-edge flip-flop, so each register is a rising-edge flip-flop behind an inverted clock, and about 1 ns is left for all logic between hit and a D input. The repeated search put the finished code, its difference from the search before, the agreement test and the choice of the larger code behind hit, about 3.5 ns at the slow corner.

**Fix.** The logic works out its next state twice from its registers alone, once for each value of hit, and hit picks one per register bit in `segcal_select`, a 2:1 select that synthesis keeps as a module of its own (`SYNTH_HIERARCHICAL = 1`). Without that, synthesis folded hit back nine gates deep (-0.31 ns). Only the 29 registers that the decision can change get a select. The largest code of the searches takes in each finished search one cycle late, at the next sign decision, so that comparison is off the decision too. Codes are held as a bank bit and a size, which avoids negation. The flow repairs to a setup margin of 0.3 ns, because without it it stopped at +0.10 ns with a poor buffer tree on hit. The constraints are unchanged. The routed logic now has 0.344 ns of setup slack at the slow corner, 0.676 ns at the fast one, 0.158 ns of hold slack and no route violation, on 9174 um2 (rows setup_slack, hold_slack and route_violations of the sign-off run of 2026-12-23).
