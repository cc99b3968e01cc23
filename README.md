# Segcal

Segcal is a pixel charge-readout channel for a GEM gas-detector chip in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). It flags a 4 fC hit at each rising edge of a 100 MHz clock. The threshold offset of the whole chain is removed by calibration: binary-weighted cap_cmim units hang from the internal nodes of a StrongARM latch and are switched in at their bottom plates, which costs no static current and gives a trim step that does not move with supply.

```
 pad (100-300 fF)                                                    clk 100 MHz
   |   +--- Cf 400 fF ---+                                                |
   |   +--- rst switch --+                                                v
   +--(-)  folded-     amp_out --> PMOS follower (signal) -- sfp --> StrongARM latch --> SR latch --> hit
   vref(+)  cascode CSA                                                 ^  6-bit cap bank each side
 vlo ..vhi --> 5-bit rppd string -- dac_out --> PMOS follower (replica) -- sfn ----+         ^
                 ^ code[4:0]                                                   trim_p, trim_n
                 +----------- segcal_cal (SAR: sign + 6 bits, runs with the amplifier in reset) ----+
```

## Results

Every figure below is from the schematic netlists, with junction areas and estimated wire loads, in the run `signoff run signoff/segcal.toml -j 4` of 2026-12-22 at the tt, ss and ff corners of the specification. No layout has been drawn yet, so the offset and latency rows, which the specification holds to the extracted latch, are shown on the schematic. The worst figure over corners, pad capacitances, temperatures and samples is given, with the spread of the others in parentheses.

| Row | Specification | Worst figure | Where |
|---|---|---|---|
| gain | 2.2 to 2.8 mV/fC | 2.244 mV/fC (2.244 to 2.741) | ss, 300 fF |
| phase_margin | at least 55 deg | 63.2 deg | ss, 300 fF, amplifier in reset |
| noise | at most 0.15 fC | 0.132 fC, estimate from .noise at v(sfp, sfn) | ss, 300 fF, 85 C |
| hit_typ | 10 of 10 | 10 | tt |
| quiet_typ | no flag in 100 cycles | 0 | tt |
| hit | 10 of 10 | 10 in every run | tt, ss and ff, 100 and 300 fF |
| quiet | no flag in 100 cycles | 0 in every run | tt, ss and ff, 100 and 300 fF |
| offset | within 1.5 mV | -1.151 mV (-1.151 to 0.749) | ss, 85 C, sample 10 of 40 |
| latency | at most 25 ns | 22.4 ns | ss, 300 fF |
| power | at most 250 uW | 182.5 uW | tt |
| inl (stretch) | at most 2 % | 0.491 % | ff |
| logic_bench | no failed check | 0 | Icarus |
| logic_reset | no unknown output | 0 | Icarus |
| phase_margin_reset | at least 55 deg | 63.2 deg | ss, 300 fF |
| trim_range | at least 30 mV each way | 34.0 mV | ss, 0 C |
| dac_settle | at most 100 ns | 54.8 ns | ss |

The power at typical divides into the amplifier (65.1 uW), the follower pair (20.4 uW), the latch with its clock buffer (84.9 uW), the bias references (12.1 uW) and the DAC string (under 0.001 uW). The rows dispersion, model_agreement, setup_slack, hold_slack and route_violations have no bench yet and are listed in `signoff/pending`.

The latch bench, which no row uses, was run alone on 2026-12-22 with `signoff sim signoff/segcal.toml latch --samples 0` at tt and ss, on the schematic. At the latch input the trim step is 0.758 mV at tt and 0.683 mV at ss, the full-code range is 37.4 mV (tt) and 33.4 mV (ss) each way, and the decision takes 2.1 ns (tt) and 3.3 ns (ss) from the clock edge.

## Blocks

| Block | Cell | Ports |
|---|---|---|
| Charge amplifier | `cells/segcal_csa.spice` | in out vref rst ibias vdd vss |
| Follower pair | `cells/segcal_follower.spice` | inp inn outp outn ibias vdd vss |
| Threshold DAC | `cells/segcal_dac.spice` | code0 code1 code2 code3 code4 vlo vhi out vdd vss |
| Latch | `cells/segcal_latch.spice` | inp inn clk trimp0..trimp5 trimn0..trimn5 hit vdd vss |
| Calibration logic | `rtl/segcal_cal.sv` | clk rst_n start hit thr_code[4:0] in, trim_p[5:0] trim_n[5:0] dac_code[4:0] busy out |

`cells/segcal_channel.spice` wires the four blocks and is included by the benches. Every block is hand-written SPICE on sg13_lv devices, and every bias is mirrored from a 5 uA bench current.

## Calibration

The bench holds rst high, so the amplifier is a unity-gain buffer at vref plus its offset, and the logic holds dac_code at 0 while busy. The first decision, with both banks empty, gives the sign. A hit (inp above inn) at that decision selects trim_p, the bank on node p of the inp side, and otherwise trim_n. Six more decisions then set that bank from its MSB down, keeping a bit while the decision that follows still equals the sign. The logic registers on the falling clock edge, so each new trim settles while the latch precharges. After seven decisions busy falls and dac_code takes thr_code. The bench waits for the DAC to settle and then releases rst.

Start calibration only once the front end has settled after power-up. The amplifier's 1 pF load and the followers' 0.4 pF loads take about 70 ns to charge, and a search that begins earlier sees a false sign.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3.11 with pytest, and `signoff`, the project's sign-off command. The Makefile stops with a clear error when one of them is missing.

On a fresh machine, run the whole channel at the typical corner and print its figures with:

```
make typ
```

Run the project's own tests, the command that CI calls, with:

```
make test
```

`make corners` runs every bench at the slow, typical and fast corners, and `make signoff` runs `signoff run signoff/segcal.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints. The targets `mc`, `layout`, `pex`, `scurve` and `datasheet` are not built yet and stop with an error.

## Run time

The CPU time of one run of each bench was measured on 2026-12-22 with `signoff sim signoff/segcal.toml BENCH --corner tt` (and `--corner ss`) `-j 1 --samples 0`, on one core of the 8-core AMD EPYC machine that runs CI, with the schematic netlists. It is the user and system time of the whole command, divided by the number of runs that the bench makes at one corner.

| Bench | Runs at one corner | CPU s a run, tt | CPU s a run, ss |
|---|---|---|---|
| gain | 2 | 3 | 3 |
| loop | 3 | 3 | 3 |
| noise | 1 | 2 | 2 |
| linearity | 1 | 21 | 21 |
| dac | 1 | 6 | 6 |
| channel | 3 | 210 | 204 |
| trim | 1 | 118 | 118 |
| latency | 2 | 218 | 218 |
| power | 1 | 200 | 199 |
| latch | 1 | 306 | 327 |
| range | 2 | 508 | 495 |
| logic | 1 | under 1 | no corner |

The offset row runs the trim bench for 40 seeds at 0 and 85 C, about 9400 CPU seconds, which is the largest part of a whole `signoff run`. CI prints how long each configuration took.

## Files

| Folder | Holds |
|---|---|
| cells | one subcircuit a block, and the channel |
| rtl, mk | the calibration logic, its d_cosim wrapper and its build |
| tb | the logic testbench and reset test |
| benches | ngspice decks, one a bench, and the d_cosim fragment |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest of the cases in tests/cases and of the d_cosim path |
| doc | the design review and the notes of design failures |
