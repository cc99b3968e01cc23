# Slowest latch decision arrived after the logic registered hit

**Seen.** The logic registers hit at the falling clock edge, 5 ns after the rising edge at which the latch decides, and its constraints assumed that hit arrives at most 4.0 ns after the rising edge. The decision bench (`benches/decision.sp`) finds the trip of the extracted latch with every bit of trim_p on, then times the fourth and fifth decisions 0.1 mV past that trip, each after a decision of 0. It gave these times from the rising edge at the clk source to hit at half supply:

| Case (`signoff sim signoff/segcal.toml decision --corner ss --at temp=T --samples 0 -j 1`, 2026-12-23) | Trip at the follower inputs | Decision |
|---|---|---|
| ss, 85 C, 0.1 mV past the trip | 34.13 mV | 5.008 ns |
| ss, 0 C, 0.1 mV past the trip | 32.91 mV | 4.63 ns |
| ss, 85 C, 11 mV past the trip (rerun by hand) | | 4.15 ns |
| tt, 85 C, 0.1 mV past the trip (`--corner tt,ff`) | 36.05 mV | 3.29 ns |
| ff, 85 C, 0.1 mV past the trip (`--corner tt,ff`) | 36.84 mV | 2.42 ns |

In the rerun of the ss, 85 C case with the latch's inner nodes saved, outp crosses half supply 4.17 ns after the edge, setp falls 0.54 ns later and hit crosses half supply 0.29 ns after that, 35 ps before the clock falls at the latch. The decision is made in the evaluation phase and is not an effect of the precharge.

With the input delay on hit set to the measured 5.01 ns, the flow gave a setup slack of -0.483 ns at the slow corner and -0.259 ns at the fast corner, with a hold slack of 0.143 ns and no route violation (`make -s flow-figures`, 2026-12-23, 270 CPU s).

**Cause.** The full bank puts 56 units of about 2.2 fF on node p, roughly as much again as its fixed 130 fF, so the side that must win to set hit integrates at about half the rate of the other. Near the trip the regeneration starts late and the buffers and the SR latch add 0.8 ns. The bench trip is 0.6 mV above the trip of a first decision after the operating point, because the follower outputs carry the kickback of every decision, so the trip must be found in steady clocking.

**Fix.** The logic's registers take their clock through three of the kit's delay cells (two sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd2_1) behind the clock gate, so every register moves about 1.6 ns (slow) or 0.7 ns (fast) after the falling edge. They sit behind the gate, so the idle logic draws no more than before, and the flow keeps them with set_dont_touch, because its buffer removal takes them for plain buffers. The input delay on hit is 5.2 ns, 0.19 ns above the measured 5.01 ns, and the latch_decision row holds the latch to that budget at ss, 85 C. The trim and code lines still meet their 2 ns before the next rising edge.

| Flow run (`make -s flow-figures`, 2026-12-23) | Setup slack, slow | Setup slack, fast | Hold slack, fast | Idle power |
|---|---|---|---|---|
| input delay 4.0 ns, no delay cells (the earlier landing) | 0.487 ns | | 0.148 ns | 2.83 uW |
| input delay 5.01 ns, no delay cells | -0.483 ns | -0.259 ns | 0.143 ns | |
| input delay 5.01 ns, two delay cells that the flow removed | -0.441 ns | -0.250 ns | 0.146 ns | 2.85 uW |
| input delay 5.01 ns, two delay cells kept | 0.459 ns | 0.209 ns | 0.144 ns | 2.83 uW |
| input delay 5.2 ns, two delay cells kept | 0.442 ns | 0.024 ns | 0.145 ns | 2.81 uW |
| input delay 5.2 ns, three delay cells kept | 0.193 ns | 0.130 ns | 0.145 ns | 2.86 uW |

In the last run the path from hit has 0.65 ns of slack at the slow corner and 0.13 ns at the fast one, which the flow times with the same 5.2 ns although the latch decides in 2.42 ns at ff, 85 C. The trim and code outputs keep 0.36 ns (slow) of their 2 ns settling budget. The power while calibrating rose from 518 to 537 uW at the typical corner.

The d_cosim benches and the logic testbench take the kit's functional models of the delay cells, which have no delay, so their logic registers hit at the falling edge itself. A decision that ends just after the edge is therefore read one cycle late in a bench, which is the harder case for the search.

One run of the decision bench costs 81 CPU s at ss, 85 C and 98 CPU s at ss, 0 C. The latch bench is unchanged.
