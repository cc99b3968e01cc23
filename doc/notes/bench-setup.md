# Bench setup, front end and bridges

Every deck in `benches/` takes its supply, DAC references and source impedances from `benches/setup.inc`, either directly or through `benches/front_dc.inc`. The include places the supply (`vdd` behind `vdd_s`) and the DAC references (`vlo`, `vhi`) at the top level, and gives the rest as small subcircuits that a deck instantiates where it needs them. A deck sets `ramp=1` to bring the supply, the references and the biases up from zero over 20 ns, as the channel and power decks do, and leaves it at 0 to start from the operating point.

| Parameter | Value | Drives |
|---|---|---|
| rsupply | 0.5 Ohm | the supply |
| rreference | 50 Ohm | vlo and vhi |
| rvref | 1 kOhm | the amplifier reference vref, also where a bench search moves it |
| rclock | 200 Ohm | the clock of every latch |
| rlogic | 500 Ohm | every trim and code line |
| rcontrol | 1 kOhm | bench control lines (rst, the logic's reset, start and threshold code) |

| Subcircuit | Ports | Parameters |
|---|---|---|
| bench_vref | vref | level (0.35 V) |
| bench_bias | source, ibias | current (5 uA), ramped (1, or 0 where the source node ramps) |
| bench_clock | clk | first, the first rising edge (25 ns) |
| logic_level | line | level (0 V) |
| calibration_lines | the logic's inputs and the cal_ side of its outputs, then the trim and code lines | cal, thr_code, trstn, tstart |

A block bench that holds several copies (latch, carry, range) gives each copy its own bias and clock instance, so that every latch sees the same 200 Ohm. The lines tied to ground in the range and memory decks (`zero`) stay ideal, because one shared 500 Ohm would couple the kickback of several latches.

The front end is `cells/segcal_front.spice` (subcircuit segcal_front): the amplifier, the DAC and the follower pair with the channel's wire loads between them. `cells/segcal_channel.spice`, `benches/front_dc.inc` and `benches/power.sp` instantiate it, and the power deck gives each block its own supply pin. The cell is included by the decks and not listed in the configuration. Its ports keep the node names `amp_out`, `dac_out`, `sfp` and `sfn`, so `v(xch.amp_out)` in the channel decks and `v(amp_out)` in the front-end decks still reach them. The amplifier's own nodes are one level deeper (`xfront.xcsa.loop_gate` in the loop deck).

`benches/bridges.inc` declares every adc_bridge, dac_bridge and d_cosim model. The compiled logic is read from `$ROOT/build/cosim/`, except for the s-curve logic, which the s-curve script links into its own run folder because it runs its decks in plain ngspice. `cal_bridges.inc`, `cal_cosim.inc`, `trim_cosim.inc`, `search.inc` and `scurve.inc` hold only the instances.

## Figures after the change

You can compare a deck with the one before the change by running the same point from both trees, for example

    signoff sim signoff/segcal.toml latch --corner tt --at temp=27 --samples 0 -j 2 --out build/try_latch

Every deck was run this way at tt and 27 C (200 fF where the deck has a pad) on 2026-12-23, from the tree before the change and from this one. The figures that moved are listed below. Every other printed figure of gain, loop, noise, linearity, dac, trim, latency, latency_trimmed, channel, power, range, memory and scurve stayed the same to its printed digits.

| Deck | Figure | Before | After | Cause |
|---|---|---|---|---|
| latch | code_a, offset0_mv | 128, 0.039 mV | 129, 0.079 mV | the 0.5 Ohm supply, which the three copies share (the same with the clock at 500 Ohm) |
| latch | step_mv | 0.788 mV | 0.749 mV | the same trip, one search code (40 uV at the follower input) higher |
| carry | carry_max | 1.081 | 1.054 | the 0.5 Ohm supply and the 200 Ohm clock together, which move each trip by at most one search code (20 uV) |
| dac | settle_ns (1 to 4) | 22.502 ns | 22.497 ns | code lines through 500 Ohm instead of 1 kOhm |
| dac | settle_0_31_ns | 15.248 ns | 15.239 ns | the same |
| gain | pedestal_fc | -0.00463 fC | -0.00456 fC | the 0.5 Ohm supply and the 500 Ohm code lines at the operating point |
| loop | mag_rst_1k | 4343.0 | 4342.7 | the same |
| linearity | inl_pct | 0.89498 % | 0.89492 % | the same |
| scurve | threshold_error_fc | 0.10554 fC | 0.10549 fC | the same, through the front-end deck |
| scurve | pulse_charge_error_fc | 0.0012 fC | 0.0015 fC | the same |
| power | power_uw | 210.98 uW | 210.99 uW | the same |
| channel | pulse_step_mv | 9.7171 mV | 9.7170 mV | the same |

The latch and carry figures move by one code of their searches, which is the resolution of those benches, and both rows stay met (offset0_mv within 0.3 mV, step_mv at most 0.9 mV, carry_max at most 1.25).
