# Start edge of the calibration logic

**Seen.** In the first run of the testbench, four searches in a row did not begin. They followed a case that held start high through its search, and the bench dropped start only 0.1 ns after a falling edge and raised it again 1 ns after the next rising edge.

**Cause.** The search in `segcal_cal` begins when start is seen high at a falling clock edge after it was low at the previous one. A start held high through a whole search therefore runs the search once, and after reset a start that is already high begins one search at the first falling edge. In the failing run no falling edge saw start low, so the logic saw no new rising edge and stayed idle with the old code.

**Fix.** The logic was left as it is, because a level-triggered start would rerun the search for as long as start stays high. The testbench now holds start low over one falling edge before the next search. A bench or deck that repeats calibration must do the same: start must be low at one falling edge and high at a later one.

**Still open.** A related hazard: dac_code is forced to 0 at the same falling edge that takes start, so the DAC output has half a clock period (5 ns at 100 MHz) to settle before the sign decision. After reset dac_code is already 0. For a second calibration with dac_code at thr_code, the channel bench should set thr_code to 0 a few cycles before start, or accept that dac_out may not have settled at the sign decision.
