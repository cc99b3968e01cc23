# Threshold DAC settled slowest in the middle of its range

**Seen.** The dac bench timed the steps 0 to 31, 31 to 0 and 1 to 4, and the slowest of them was 42.3 ns at ss, 0 C with the 4 um tree switches (`signoff sim signoff/segcal.toml dac --corner ss,tt,ff --at temp=0,85 --samples 0 -j 2`, 2026-12-23). The logic steps dac_code from 0 to thr_code when busy falls, so every step from 0 to a code counts, not only the full-scale one. A rerun of the ss, 0 C run folder with every step from 0 to k and back, for k from 1 to 31, gave these times to 0.1 mV:

| Step | String of 0.5 um units | String of 2 um units |
|---|---|---|
| 0 to 31 | 42.3 ns | 39.1 ns |
| 0 to 16 | 63.5 ns | under 39.0 ns |
| 0 to 20 | 65.0 ns | under 39.0 ns |
| 0 to 25 | 60.3 ns | 41.2 ns |
| 15 to 16 | 58.3 ns | not run |
| slowest step from 0 | 65.0 ns (0 to 20) | 41.2 ns (0 to 25) |
| slowest step to 0 | 29.7 ns (31 to 0) | 29.2 ns (31 to 0) |

The 85 ns wait before release was therefore 1.31 times the slowest step, short of the 1.5 that the calibration sequence asks for. Steps back to code 0 are fast, because tap 0 is vlo itself.

**Cause.** The 1 pF output filter charges through the tree and through the string's resistance seen from the selected tap. That resistance is R k (32 - k) / 32 for tap k, 4.8 kOhm at mid-scale with 0.6 kOhm units and about 0.6 kOhm at tap 31, so a step of half the range settles with a time constant near 12 ns while the full-scale step settles near 7 ns.

**Fix.** The string units are 2 um wide instead of 0.5 um (about 0.18 kOhm each), which brings the slowest step of the range to 41.2 ns at ss, 0 C. The experiments on the same run folder gave 47.6 ns for 0 to 20 with 1 um units, 51.8 ns with 8 um tree switches alone, and 22.5 ns with both 2 um units and 8 um switches. The wider switches were left out because they add charge injection and tree capacitance. The dac bench now also times the step 0 to 25, and prints wait_ratio, the 85 ns wait over the slowest step. The dac_settle row holds the slowest step to the wait and the dac_wait_margin row holds the ratio to at least 1.5.

| Figure (`signoff sim signoff/segcal.toml dac --corner ss,tt,ff --at temp=0,85 --samples 0 -j 2`, 2026-12-23) | Worst | Where |
|---|---|---|
| settle_ns | 41.4 ns (0 to 25) | ss, 0 C |
| wait_ratio | 2.05 | ss, 0 C |
| code31_error_lsb | 2.5e-4 LSB | ff, 85 C |
| baseline_error_mv | 0.7 uV | ff, 85 C |
| dac_step_mv | 1.225 mV to 1.228 mV | every corner |

The string now draws about 7 uA from the references instead of 1.8 uA. Each bench reference has 50 Ohm of source resistance, so the span between vlo and vhi at the DAC shrinks by 0.7 mV and the step is 1.228 mV instead of 1.244 mV. The threshold at code 4 moves from 4.98 mV to 4.91 mV, which calibration does not remove. The noise at the latch input stays within its row at 0.138 fC (`signoff sim signoff/segcal.toml noise --corner ss --at temp=85 --at cdet=300f --samples 0 -j 1`, 2026-12-23). The channel's rows that the DAC feeds held at ss, 300 fF (hit 10 of 10, no false flag, with and without vlo 17 mV above vref; `signoff sim signoff/segcal.toml channel --corner ss --at cdet=300f --samples 0 -j 1`, 2026-12-23, 388 CPU s for both runs) and at ff, 100 fF, where the threshold is lowest against the noise (`--corner ff --at cdet=100f`, 319 CPU s). The planted fault of the filter capacitor (about 5 pF) still fails dac_settle with 170 ns at ss, 0 C.

One dac run costs about 7 CPU s, and the six runs of the row 42 CPU s, against 40 CPU s before the step 0 to 25 was added.
