# d_cosim run stalled with more than 32 output lines

**Seen.** The first trim deck with a bench search ran the calibration logic and two bench searches in one Icarus instance, with 36 output lines. The run stalled: 120 CPU s did not reach 2 ns of simulated time. A tiny deck of the same instance with no circuit stalled too. A second ivlng instance for the searches was refused outright (`This VVP simulation has already run and can not be reused`).

**Cause.** Measured by cutting the wrapper down, each cut run in the same small deck:

| Wrapper outputs | Lines that change | Result |
|---|---|---|
| 36, the searches' lines held at 0 | calibration only | 0.1 CPU s for 300 ns |
| 36, the last line a search's busy | calibration and line 35 | 0.1 CPU s |
| 36, line 27 a search's busy | calibration and line 27 | stalled |
| 36, lines 27 to 35 registered on the clock | calibration and lines 27 to 35 | stalled |
| 27, calibration and one search | all 27 | 0.1 CPU s |

The stall follows the width of the output vector, not the logic, so it lies in the Icarus shim of ngspice 45, whose handling of output vectors wider than 32 lines was not read further.

**Fix.** Each d_cosim wrapper of the project keeps at most 32 output lines and there is one ivlng instance a deck. The trim deck runs the calibration logic and one bench search (27 lines), and uses that search twice for `make mc`, first at the coarse step and then at the fine one. The range and latch decks run three searches in one instance (27 lines).
