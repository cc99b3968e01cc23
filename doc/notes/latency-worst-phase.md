# Latency bench did not reach the worst clock phase

**Seen.** The latency bench placed two pulses from the crossing time tc of a first pulse, so that their crossings would fall 50 ps and 0.5 ns after a rising edge and wait a whole period for the next. At tt and 200 fF (`signoff sim signoff/segcal.toml latency --corner tt --at cdet=200f --samples 0`, 2026-12-23) the first pulse gave tc = 9.54 ns and a delay of 18.2 ns, but the two placed pulses were flagged at the edge they were meant to miss, with delays of 11.2 and 10.8 ns. The worst of the three, 18.2 ns, was reported, so the figure met its row without measuring the case it stands for.

**Cause.** The crossing time depends on the clock phase. A rerun of the first pulse with sfp and sfn saved showed sfp - sfn at -4.39 mV before the pulse and -5.65 mV at 222 ns, after the decision at 215 ns and the precharge at 220 ns had kicked it. The crossing at 227.8 ns came after that kick. A pulse placed 100 ns later at another phase relative to its kicks crossed more than 0.5 ns earlier, so the measured tc did not carry over.

**Fix.** The bench now finds the worst phase directly. Each run starts from the operating point with one 40 fC pulse. The first run checks that a pulse 25 ns ahead of the edge at 105 ns is flagged there. Six more runs bisect the start time between 80 and 105 ns for the latest pulse still flagged at that edge, and a last run times a pulse just after it, which waits a period for the next edge. The figure is taken from the latest flagged start, so it is at most 0.4 ns pessimistic. The same point gave 21.4 ns on the first drawn latch (crossing 9.4 ns ahead of the edge, 21.1 ns from the missed start). The four fixed phases stay as a cross-check with `phases=1`, which `make corners` sets.
