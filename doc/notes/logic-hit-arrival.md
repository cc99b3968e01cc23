# Slowest latch decision arrives after the logic's budget for hit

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

**Fix.** The flow's input delay on hit is now the measured 5.01 ns, and the latch_decision row holds the latch to the same figure at ss, 85 C. The flow's setup slack is therefore not met.

**Still open.** The logic must register hit later than half a period after the decision, or the latch must decide faster with a full bank. Registering hit at the next rising edge would leave a decision every two cycles and lengthen calibration to 28 to 56 cycles.

One run of the decision bench costs 81 CPU s at ss, 85 C and 98 CPU s at ss, 0 C. The latch bench is unchanged.
