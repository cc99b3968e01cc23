# Channel model and s-curve

The Python model in `model/segcal.py` predicts the hit efficiency of one pixel against its pulse charge, the s-curve. Its parameters are fitted at each corner from short block simulations, and its 50% point is compared with the threshold that a bisection of the pulse charge finds on the whole channel at the same corner. The comparison is the specification's model-agreement row (at most 0.3 fC at tt, ss and ff), and the model's threshold dispersion is its stretch row (at most 0.4 fC rms).

A decision flags when the amplifier output, less the threshold that the DAC sets, is above zero:

    gain * q + pedestal + residue - code * dac_step + noise > 0

The residue is the offset that calibration leaves, referred to amp_out and positive when it favours a hit. It lies within one trim step on the side that calibration chose: in [0, trim_step) when the sign decision flagged and trim_p was used, and in (-trim_step, 0] for trim_n. The model takes it as uniform over that step and the noise as Gaussian, so the efficiency is the mean of Phi((gain q + pedestal + residue - code dac_step) / noise) over the residue, which has a closed form. The threshold of a pixel with a known residue is (code dac_step - residue - pedestal) / gain.

| Function | Returns |
|---|---|
| `load_params(path)` | the parameters of one corner, refusing a missing file, a missing key or a value that is not a finite number |
| `threshold_fc(p, code, residue_mv)` | the threshold at the pad for a given residue |
| `efficiency(p, charge_fc, code, side)` | the hit probability, side +1 for trim_p and -1 for trim_n |
| `fifty_percent_fc(p, code, side)`, `width_fc(p, code, side)` | the 50% point, and half the charge between the 16% and 84% points (sigma for a Gaussian s-curve) |
| `dispersion_fc(p)` | trim_step / (sqrt(3) gain), the rms threshold of a population whose residues are uniform over one step either side |
| `enc_fc(p)` | noise / gain |
| `units(code)`, `trim_shift_mv(p, code)`, `trim_range_mv(p)` | the units n that a code switches in, its bits weighing 1, 2, 4, 7, 14 and 28; trim_step n / (1 + unit_ratio n); and its value at code 63 (56 units) |

You load the parameters of a corner with `from model import segcal` and `segcal.load_params("model/params/ss.json")`.

## Parameters

Each corner has one file in `model/params`, written by `make scurve` with a `generated_by` key that names the command, the run folder and its time. The block figures come from the sign-off decks themselves (`benches/gain.sp`, `noise.sp`, `dac.sp`, `latch.sp` and `range.sp`). The bench writes each deck into its run folder with its includes inlined, the sign-off header and netlist of its corner in place of the deck's own cells, and the pad at 200 fF as in the channel deck, then reads the figures that the deck prints. The latch is therefore its extraction and the other blocks are schematics, exactly as in the sign-off rows.

| Key | Meaning | Sign-off deck and figure |
|---|---|---|
| corner, vdd, temp_c | where the block runs were made | |
| gain_mv_per_fc | charge gain at amp_out | gain, gain_mv_per_fc (a 10 fC pulse at 200 fF, read 40 ns after it) |
| pedestal_mv | step of amp_out when the reset switch opens, positive up | gain, pedestal_fc divided by the 400 fF feedback capacitor |
| follower_gain | d(sfp - sfn) / d(amp_out - dac_out) | latch, follower_gain |
| dac_step_mv | (dac_out at code 4 - dac_out at code 0) / 4 | dac, code4_mv / 4 |
| trim_step_mv | one unit from an empty bank on p, referred to amp_out | latch, step_p_mv / follower_gain |
| unit_ratio | Cu/C0 of the bank law, fitted so that the law meets the measured shift at code 63, 56 units | range, range_p_mv |
| noise_mv | noise at the latch input, referred to amp_out | noise, enc_fc times latch_gain_mv_per_fc, divided by follower_gain |

Note that the gain deck reads amp_out 40 ns after a 10 fC pulse, while the bisection decides about 55 ns after each release on pulses near 2 fC. At tt both give 2.4824 mV/fC (the gain deck through the bench, and the former front-end deck that repeated the bisection's edges). The latch deck resolves its trips to 40 uV at the follower inputs, against 20 uV in the former latch deck, so trim_step_mv is known to about 0.04 mV.

## Transistor threshold

The channel deck holds the whole channel (`cells/segcal_channel.spice`) from its operating point, with thr_code 4 and 200 fF at the pad. The calibration logic `rtl/segcal_cal.sv` and a bench sequencer share one Icarus instance through d_cosim (`benches/scurve_cosim.sv`, `benches/scurve.inc`). The calibration's start pulse comes at 25 ns. The sequencer keeps the amplifier in reset until busy has fallen, and then runs seven trials of a 7-bit bisection of 0.02 fC a code from 1.0 fC (1.0 to 3.54 fC, about the 2 fC that code 4 is set for).

| Step of a trial | Time from its start |
|---|---|
| reset held | 0 to 40 ns |
| reset released (100 ps edge through 1 kOhm) | 40 ns |
| pulse of the trial charge, 10 ns with 1 ns edges into the pad | 50 ns |
| rising clock edge whose decision counts | 95 ns |
| decision read, reset applied, next charge set | 100 ns |

The threshold is the middle of the last code that did not flag and the code above it. The deck stops when the sequencer flags its end, and the bench checks that the first release came after busy fell, that each trial's code follows the decisions before it, that each pulse carried its nominal charge within 0.01 fC (from an ammeter in series with the pulse source), and that the DAC held code 4. Keep the deck's 0.1 ns time step: at 1 ns the threshold moved from 1.83 to 1.97 fC at tt, and the same deck with the ammeter stopped on a time step too small.

The model's 50% point is taken on the side that calibration used, read from the bank that holds a code. When both banks end at code 0, the side is the sign decision of the last search, which the sequencer keeps as the last decision taken with both banks empty while busy is high.

## Results

From `make scurve` of 2026-12-24, 01:21 UTC (`signoff sim signoff/segcal.toml scurve --corner tt,ss,ff --samples 0 -j 3 --out build/scurve`, run folders `build/scurve/spec/scurve/CORNER`), on the drawn latch's extraction and the schematics of the other blocks. The same rows in `signoff run signoff/segcal.toml -j 5` of 2026-12-24 gave the same largest threshold error, 0.036 fC at ss.

| Corner | tt | ss | ff |
|---|---|---|---|
| gain_mv_per_fc | 2.482 | 2.258 | 2.754 |
| pedestal_mv | -0.011 | -0.001 | -0.035 |
| follower_gain | 0.985 | 0.965 | 0.988 |
| dac_step_mv | 1.227 | 1.228 | 1.225 |
| trim_step_mv (latch_step_mv at the latch input) | 0.76 (0.75) | 0.68 (0.66) | 0.76 (0.75) |
| unit_ratio, trim_range_mv | 0.0034, 35.8 | 0.0023, 33.7 | 0.0024, 37.5 |
| noise_mv, enc_fc | 0.303, 0.122 | 0.275, 0.122 | 0.356, 0.129 |
| calibration codes, side | 3 on trim_p | 2 on trim_p | 5 on trim_p |
| model 50% point | 1.828 fC | 2.026 fC | 1.654 fC |
| transistor threshold | 1.810 fC | 1.990 fC | 1.670 fC |
| threshold_error_fc (limit 0.3) | 0.018 | 0.036 | 0.016 |
| transistor_residue_mv | 0.43 | 0.42 | 0.34 |
| scurve_width_fc | 0.153 | 0.152 | 0.153 |
| dispersion_fc (stretch limit 0.4) | 0.177 | 0.174 | 0.159 |
| CPU s of the bench | 345 | 342 | 348 |

The channels of the sign-off corners carry no mismatch, so each ends calibration with one residue, while the model's 50% point is that of a residue spread over the whole step. transistor_residue_mv is the residue that puts the model's threshold exactly on the transistors' one. It lies inside the model's span at every corner (0 to 0.76, 0.68 and 0.76 mV on trim_p), and the error can reach trim_step / (2 gain), 0.14 to 0.16 fC, for this reason alone. The bisection adds 0.01 fC of resolution. The charge that each trial's pulse carried, integrated from the ammeter in series with the pulse source, was within 0.003 fC of its nominal value.

With the block figures from the sign-off decks, one corner costs 343 CPU s at tt: gain 6 s, latch 91 s, range 119 s, noise 4 s, DAC 7 s and the channel bisection 114 s (`signoff sim signoff/segcal.toml scurve --corner tt --samples 0 -j 1`, 2026-12-23, which gave threshold_error_fc 0.010 fC and dispersion_fc 0.186 fC). The latch and range decks each run three bench searches of the extracted latch, which the former latch deck did in one transient. The CPU time of the bench, before it took its block figures from the sign-off decks, divided into the front-end deck (3 to 6 s), the noise and DAC decks (3 to 5 s), the latch searches (45 to 66 s) and the channel bisection (84 to 131 s). The whole of `make scurve` took 1,050 CPU s and 6 minutes (`/usr/bin/time make scurve JOBS=3`, 2026-12-24, with other runs on the machine). The machine was shared with other runs, and earlier runs of the bench with one more bisection trial took 160 to 234 CPU s a corner, so expect the CPU time to vary by about a fifth with load.

The ss channel run of `signoff run signoff/segcal.toml -j 5` of 2026-12-23, on the amplifier before its large-signal repair, was rerun by hand with its inner nodes saved. Calibration ran two searches, both with a flagged sign decision, and ended at 170 ns with both banks at code 0, so the side is trim_p. The first release came at 220 ns, and dac_out had settled at code 4 by the first deciding edge at 275 ns. amp_out stood at 350.111 mV before every release, within 1 uV from trial to trial. The trials went 2.28 (hit), 1.64, 1.96, 2.12 (no hit), 2.20 (hit), 2.16 (no hit) and 2.18 fC (hit), so the threshold lies between 2.16 and 2.18 fC. At those two charges sfp - sfn stood at +0.020 and +0.059 mV at the deciding edge. At 2.18 fC the latch and its SR latch took 4.15 ns from the edge to flag, against the 5 ns after which the sequencer and the calibration logic read hit. The DAC step at the clock edge, where the latch samples it, was 0.02 mV below its mean at ss, because the clocked latch kicks sfp, sfn and the nodes behind them every cycle.

## Running it

You fit the model at the three corners, copy the parameters to `model/params` and draw `doc/plots/scurve.png` with:

```
make scurve
```

It takes about 1,050 CPU s and 6 minutes with `JOBS=3`. The bench alone runs at one corner with `signoff sim signoff/segcal.toml scurve --corner ss --samples 0 --out build/scurve_ss`. With `--at blocks_only=1` it stops after the block fit and writes `params.json`, and with `--at gain_only=1` it runs the gain deck alone. Any failed simulation, unread file or result outside its span stops the bench with a message and a non-zero exit.

`tests/test_model.py` checks the equations against hand-computed and integrated cases, the readers against known and garbled inputs, the sequencer in Icarus (`tests/cases/scurve_sequencer_tb.sv`), and the planted fault of the feedback capacitor. That fault test runs the gain deck on a patched copy of the project and on a clean one, and requires the gain to fall by the ratio of the two capacitors (1.259) within 3% and the model's 50% point to rise by the same ratio within 5%. The whole file takes about 15 CPU s, nearly all of it in that test.

![S-curves](plots/scurve.png)

## What the model leaves out

The bank law is fitted at codes 1 and 63 only. The drawn bank's units do not all weigh the same (see the note "Carries of the drawn trim banks exceeded one step"), so the step between two codes inside the bank can differ from the law by up to about a tenth of a step at a carry, and the fitted unit_ratio (0.0033 to 0.0040) absorbs the rest. The noise is an estimate from .noise, since ngspice has no periodic noise analysis and the transient bisection is noiseless. The DAC deck runs without a clock, so it gives the static DAC step and misses the 0.02 to 0.03 mV by which the step at the clock edge differs (0.01 fC).
