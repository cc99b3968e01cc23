# Crossings of corners

The sign-off corners of the specification pair each process corner with one end of every other range: ss with 1.08 V, 0 C and the wcs passives, ff with 1.32 V, 85 C and the bcs passives. The supply, temperature and passive ranges also allow other pairings, so the shortest bench of each block is run once more at four crossings, outside CI. This page gives those crossings, how you run them, and the figures of the last run.

| Crossing | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

Note that ss_cold is the sign-off ss corner itself. Its figures must equal those of the sign-off run, which makes it a check of the crossing configuration.

## Running the crossings

You run every crossing with:

```
make crossings
```

The target runs `signoff sim` on `mk/crossings.toml` for one bench at a time with `-j 2`, in run folders under `build/crossings`, and then prints the table that `mk/crossings.py` writes to `build/crossings/table.md`. It stops with an error when a run fails, when a figure is missing or not a number, or when the output of `signoff sim` holds a line that the script cannot read. It exits non-zero when a figure misses its bound.

`mk/crossings.toml` is a configuration of kind models with the library, SPICE options and benches of the sign-off configuration and the four crossings as its corners. It holds no rows. It stays out of `signoff/` because CI runs every configuration there. The bounds are read from the rows of the sign-off configuration when you run the target, and the rows' own pad capacitances and temperatures set the sweep.

| Block | Bench | Figure | Bound | Where |
|---|---|---|---|---|
| Charge amplifier | gain | gain_mv_per_fc | row gain, 2.2 to 2.8 mV/fC | cdet 100f and 300f |
| Charge amplifier | loop | phase_margin_deg, pm_reset_deg | rows phase_margin and phase_margin_reset, at least 55 deg | cdet 100f, 200f and 300f |
| Follower pair and front end | noise | enc_fc | row noise, at most 0.15 fC | cdet 300f at 85 C, also shown at the crossing's own temperature |
| Threshold DAC | dac | settle_4_ns | row dac_settle, at most 100 ns | |
| Threshold DAC | dac | dac_step_mv, baseline_error_mv, code31_error_lsb | none, shown only | |
| Latch | latch | step_mv | at most 0.9 mV, the trim step that the drawn latch is held to (Segcal architecture, section Layout) | |
| Latch | latch | range_p_mv, range_n_mv | at least 30 mV, the trim_range row | |
| Latch | latch | delay_ns | none, shown only | |

The trim_range row holds at amp_out. Because the follower gain is below one, the same 30 mV at the latch input is the stricter bound, and that is what the table applies.

The whole target took 1977 CPU s (1972 s user and 4 s system, 999 s wall with two cores), measured with `/usr/bin/time make crossings` on 2026-12-23. The latch bench takes 1830 CPU s of it.

## Results

All figures below are from the run `make crossings` of 2026-12-23, on the schematic netlists with their junction areas, with no mismatch samples. Where a bench runs at several pad capacitances, the worst is given. Every bound was met at every crossing.

| Bench | Figure | Bound | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Met |
|---|---|---|---|---|---|---|---|
| gain | gain_mv_per_fc, lowest | 2.2 mV/fC | 2.244 (300 fF) | 2.725 (300 fF) | 2.740 (300 fF) | 2.230 (300 fF) | yes |
| gain | gain_mv_per_fc, highest | 2.8 mV/fC | 2.251 (100 fF) | 2.739 (100 fF) | 2.745 (100 fF) | 2.243 (100 fF) | yes |
| loop | phase_margin_deg | 55 deg | 63.18 (300 fF) | 63.44 (200 fF) | 59.55 (300 fF) | 67.87 (100 fF) | yes |
| loop | pm_reset_deg | 55 deg | 63.18 (300 fF) | 63.44 (200 fF) | 59.55 (300 fF) | 67.87 (100 fF) | yes |
| noise | enc_fc at 85 C, 300 fF | 0.15 fC | 0.1316 | 0.1194 | 0.1202 | 0.1299 | yes |
| noise | enc_fc at 0 C, 300 fF | none | 0.1139 | | 0.1040 | | |
| dac | settle_4_ns | 100 ns | 54.77 | 26.91 | 44.18 | 23.86 | yes |
| dac | dac_step_mv | none | 1.244 | 1.244 | 1.244 | 1.244 | |
| dac | baseline_error_mv | none | 0 | 0.0003 | 0 | 0.0007 | |
| dac | code31_error_lsb | none | -0.0001 | 0.0001 | 0.0001 | 0.0007 | |
| latch | step_mv | 0.9 mV | 0.706 | 0.781 | 0.682 | 0.882 | yes |
| latch | range_p_mv | 30 mV | 34.44 | 39.22 | 33.52 | 43.13 | yes |
| latch | range_n_mv | 30 mV | 33.45 | 38.30 | 33.44 | 42.38 | yes |
| latch | delay_ns | none | 3.12 | 1.82 | 3.03 | 1.65 | |

The phase margin is set by the reset loop at every crossing, so both loop figures are equal. The lowest is 59.55 deg at ss_bcs, 3.6 deg below the worst sign-off corner. The bcs cap corner makes every cap_cmim 10% smaller, the amplifier's 1 pF load among them, so the reset loop crosses unity at 28.0 MHz against 25.0 MHz at ss_cold (300 fF), while the slow transistors leave the second pole where it was.

The lowest gain, 2.230 mV/fC, is at ff_wcs and not at a sign-off corner. The wcs cap corner enlarges the 400 fF feedback capacitor, and at ff, 1.32 V and 85 C the amplifier has its least loop gain (39.7 dB at 300 fF with rst low). This leaves 0.030 mV/fC to the limit.

The largest trim step, 0.882 mV, is also at ff_wcs. The units and C0 are both cap_cmim and move together, but the drain and junction capacitance on each internal node does not follow the cap corner, so the wcs corner raises Cu over the whole node capacitance. The latch bench steps its ramps by 25 uV a cycle, so the 0.018 mV left to the bound is less than one step of the bench.

## Latch version

The latch was run as the work tree held it at 01:18 UTC on 2026-12-23. `benches/latch.sp` was the committed version of commit 22968ae, unchanged. `cells/segcal_latch.spice` differed from that commit only in that its six estimated wire loads (5 fF on each of p, n and clkd, 3 fF on each of outp and outn, 8 fF on clkb) had been removed, since the drawn latch is to carry them in its extraction. The figures of the table above are therefore on a schematic latch without wiring.

The committed latch, with its wire loads, was run the same day with `signoff sim mk/crossings.toml latch --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2`:

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| step_mv | 0.683 | 0.756 | 0.658 | 0.857 |
| range_p_mv | 33.47 | 38.23 | 32.52 | 42.16 |
| range_n_mv | 33.40 | 37.29 | 32.41 | 41.38 |
| delay_ns | 3.29 | 1.88 | 2.99 | 1.71 |

Its ss_cold figures equal those of the sign-off ss corner on 2026-12-22.

## What was not run

The channel, trim, latency, power, range and linearity benches were not run at the crossings. Each costs 200 to 500 CPU s a run and several runs a corner, and the blocks are shown working by the shorter benches above. The latch was not run on its drawn layout, and no mismatch sample was run. The trim step of the drawn latch at ff_wcs is therefore still open.
