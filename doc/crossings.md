# Crossings of corners

The sign-off corners of the specification pair each process corner with one end of every other range: ss with 1.08 V, 0 C and the wcs passives, ff with 1.32 V, 85 C and the bcs passives. The supply, temperature and passive ranges also allow other pairings, so the shortest bench of each block is run once more at four crossings, outside CI. This page gives those crossings, how you run them, and the figures of the last run.

| Crossing | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

Note that ss_cold is the sign-off ss corner itself. Its figures must equal those of the sign-off run, which makes it a check of the crossing configuration. The target prints the state of `benches` and `cells` in the work tree before it starts, so you can tell which versions were run.

## Running the crossings

You run every crossing with:

```
make crossings
```

The target runs `signoff sim` on `mk/crossings.toml` for one bench at a time with `-j 2`, in run folders under `build/crossings`, and then prints the table that `mk/crossings.py` writes to `build/crossings/table.md`. It stops with an error when a run fails, when a figure is missing or not a number, or when the output of `signoff sim` holds a line that the script cannot read. It exits non-zero when a figure misses its bound.

`mk/crossings.toml` is a configuration of kind models with the library, SPICE options and benches of the sign-off configuration and the four crossings as its corners. It holds no rows, and its library entries, including the drawn latch, must follow those of the sign-off configuration. It stays out of `signoff/` because CI runs every configuration there. The bounds are read from the rows of the sign-off configuration when you run the target, and the rows' own pad capacitances and temperatures set the sweep.

| Block | Bench | Figure | Bound | Where |
|---|---|---|---|---|
| Charge amplifier | gain | gain_mv_per_fc | row gain, 2.2 to 2.8 mV/fC | cdet 100f and 300f |
| Charge amplifier | loop | phase_margin_deg, pm_reset_deg | rows phase_margin and phase_margin_reset, at least 55 deg | cdet 100f, 200f and 300f |
| Follower pair and front end | noise | enc_fc | row noise, at most 0.15 fC | cdet 300f at 85 C, also shown at the crossing's own temperature |
| Threshold DAC | dac | settle_4_ns | row dac_settle, at most 100 ns | |
| Threshold DAC | dac | dac_step_mv, baseline_error_mv, code31_error_lsb | none, shown only | |
| Latch | latch | step_mv | at most 0.9 mV, the trim step that the drawn latch is held to (Segcal architecture, section Layout) | |
| Latch | latch | delay_ns | none, shown only | |

The latch bench now finds each trip with a search of 40 uV steps and no longer measures the range at full code, so the table has no range figure. The range is held by the range bench, which is not run here.

The whole target took 442 CPU s (438 s user and 4 s system, 287 s wall with two cores), measured with `/usr/bin/time make crossings` on 2026-12-23 at 03:39 UTC.

## Results

All figures below are from the run `make crossings` of 2026-12-23 at 03:39 UTC, on the drawn latch with its bottom-plate switches at the array, with no mismatch samples. The amplifier, followers and DAC are schematics with junction areas and estimated wire loads. The latch is its drawn layout, extracted, as in the sign-off configuration, and it loads the followers in the gain, loop and noise benches. Where a bench runs at several pad capacitances, the worst is given. Every bound was met at every crossing.

| Bench | Figure | Bound | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Met |
|---|---|---|---|---|---|---|---|
| gain | gain_mv_per_fc, lowest | 2.2 mV/fC | 2.244 (300 fF) | 2.725 (300 fF) | 2.740 (300 fF) | 2.230 (300 fF) | yes |
| gain | gain_mv_per_fc, highest | 2.8 mV/fC | 2.251 (100 fF) | 2.739 (100 fF) | 2.745 (100 fF) | 2.243 (100 fF) | yes |
| loop | phase_margin_deg | 55 deg | 63.18 (300 fF) | 63.44 (200 fF) | 59.55 (300 fF) | 67.87 (100 fF) | yes |
| loop | pm_reset_deg | 55 deg | 63.18 (300 fF) | 63.44 (200 fF) | 59.55 (300 fF) | 67.87 (100 fF) | yes |
| noise | enc_fc at 85 C, 300 fF | 0.15 fC | 0.1311 | 0.1186 | 0.1195 | 0.1294 | yes |
| noise | enc_fc at 0 C, 300 fF | none | 0.1135 | | 0.1033 | | |
| dac | settle_4_ns | 100 ns | 54.77 | 26.91 | 44.18 | 23.86 | yes |
| dac | dac_step_mv | none | 1.244 | 1.244 | 1.244 | 1.244 | |
| dac | baseline_error_mv | none | 0 | 0.0003 | 0 | 0.0007 | |
| dac | code31_error_lsb | none | -0.0001 | 0.0001 | 0.0001 | 0.0007 | |
| latch | step_mv | 0.9 mV | 0.68 | 0.76 | 0.68 | 0.88 | yes |
| latch | offset0_mv | none | 0.08 | 0.12 | 0.08 | 0.08 | |
| latch | delay_ns | none | 3.5 | 2.2 | 3.2 | 1.9 | |

The phase margin is set by the reset loop at every crossing, so both loop figures are equal. The lowest is 59.55 deg at ss_bcs, 3.6 deg below the worst sign-off corner. The bcs cap corner makes every cap_cmim 10% smaller, the amplifier's 1 pF load among them, so the reset loop crosses unity at 28.0 MHz against 25.0 MHz at ss_cold (300 fF), while the slow transistors leave the second pole where it was.

The lowest gain, 2.230 mV/fC, is at ff_wcs and not at a sign-off corner. The wcs cap corner enlarges the 400 fF feedback capacitor, and at ff, 1.32 V and 85 C the amplifier has its least loop gain (39.7 dB at 300 fF with rst low). This leaves 0.030 mV/fC to the limit.

The drawn latch trips within 0.12 mV of zero at every crossing with both banks empty. Its largest step, 0.88 mV, is at ff_wcs, 0.02 mV under the bound and half a code of the bench's search, where the sign-off corners reach 0.80 mV. The schematic latch had its largest step at the same crossing (0.882 mV, in the earlier run below), so the margin is thin there on either netlist. No crossing case is a row of its own, because none missed.

## Earlier run on the schematic latch

The same target was run at 01:18 UTC on 2026-12-23, before the drawn latch entered the configuration, with the latch bench of commit 22968ae, which ramps its inputs by 25 uV a cycle and measures the range at full code. The latch was then the schematic, with its estimated wire loads already removed. The other benches gave the same figures within 0.001 fC and 0.01 deg. That run took 1977 CPU s, 1830 of them in the latch bench.

| Latch figure | Bound | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Met |
|---|---|---|---|---|---|---|
| step_mv | 0.9 mV | 0.706 | 0.781 | 0.682 | 0.882 | yes |
| range_p_mv | 30 mV | 34.44 | 39.22 | 33.52 | 43.13 | yes |
| range_n_mv | 30 mV | 33.45 | 38.30 | 33.44 | 42.38 | yes |
| delay_ns | none | 3.12 | 1.82 | 3.03 | 1.65 | |

On the schematic the largest step, 0.882 mV, was at ff_wcs, 0.018 mV under the bound and less than one ramp step of that bench. The range bound (30 mV, the trim_range row taken at the latch input, where it is the stricter bound because the follower gain is below one) was met with 3.4 mV to spare at ss_bcs.

## What was not run

The channel, trim, latency, power, range and linearity benches were not run at the crossings. Each costs 200 to 500 CPU s a run and several runs a corner, and the blocks are shown working by the shorter benches above. No mismatch sample was run. The trim range of the drawn latch at the crossings is therefore not measured.
