# Segcal

Segcal is a pixel charge-readout channel for a GEM gas-detector chip in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). It flags a 4 fC hit at each rising edge of a 100 MHz clock. The threshold offset of the whole chain is removed by calibration: cap_cmim units hang from the internal nodes of a StrongARM latch and are switched in at their bottom plates, which costs no static current and gives a trim step that does not move with supply.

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

## Blocks

| Block | Cell | Ports |
|---|---|---|
| Charge amplifier | `cells/segcal_csa.spice` | in out vref rst ibias vdd vss |
| Follower pair | `cells/segcal_follower.spice` | inp inn outp outn ibias vdd vss |
| Threshold DAC | `cells/segcal_dac.spice` | code0 code1 code2 code3 code4 vlo vhi out vdd vss |
| Latch | `cells/segcal_latch.spice`, drawn by `layout/segcal_latch.tcl` | inp inn clk trimp0..trimp5 trimn0..trimn5 hit vdd vss |
| Calibration logic | `rtl/segcal_cal.sv` | clk rst_n start hit thr_code[4:0] in, trim_p[5:0] trim_n[5:0] dac_code[4:0] busy out |

`cells/segcal_front.spice` wires the amplifier, the DAC and the follower pair with the wire loads between them, and `cells/segcal_channel.spice` adds the latch; the benches include both. Every block is hand-written SPICE on sg13_lv devices, and every bias is mirrored from a 5 uA bench current. The amplifier is a gain-boosted folded cascode with a 400 fF cap_cmim feedback capacitor and a 0.5 pF load, and its sinks carry more than its input pair's tail, so that a pulse of up to 150 fC leaves it in its linear range. The latch's schematic carries no estimated wire loads, because its extraction replaces them.

Each trim bank has six bits of 1, 2, 4, 7, 14 and 28 units. The weights lie a little under binary, so that the carry into each bit moves the trip by about one unit step on the drawn latch, and the search, which keeps a bit while the next decision still equals the sign, always ends within about one step of zero.

## Calibration

The bench holds rst high, so the amplifier is a unity-gain buffer at vref plus its offset, and the logic holds dac_code at 0 until calibration has ended. A search takes seven decisions. The first, with both banks empty, gives the sign. A hit (inp above inn) at that decision selects trim_p, the bank on node p of the inp side, and otherwise trim_n. Six more decisions then set that bank from its MSB down, keeping a bit while the decision that follows still equals the sign. The logic registers on the falling clock edge, so each new trim settles while the latch precharges.

The search is repeated from empty banks until two successive searches agree within one code, four searches at most. For this comparison code k on trim_p counts as +k and code k on trim_n as -k. When two agreeing codes differ by one, the larger is loaded. If four searches pass without two successive ones agreeing, the largest code of the four is loaded, the earliest on a tie. Busy stays high through every search and falls at the edge that loads the code, so calibration takes 14, 21 or 28 cycles. dac_code then takes thr_code, and the benches wait 85 ns, at least 1.5 times the DAC's slowest code step, before they release rst.

The logic's clock passes the kit's clock gate (sg13g2_lgcp_1), which is open only while a search runs or start changes, so the idle logic draws 2.8 uW. Near its trip with a full bank the latch sets hit up to 5.01 ns after the rising edge at the slow corner, so the registers take their clock through three of the kit's delay cells behind the gate, about 1.6 ns after the falling edge, and the logic works out its next state for both values of hit from its registers and lets hit pick one at the last gate (`segcal_select`). The datasheet gives the start-up timing and the cases that test the repeated search.

## Results

The figures are from `signoff run signoff/segcal.toml -j 5` of 2026-12-23 (SIGNOFF PASS, 26 of 26 rows and 3 of 3 planted faults) and `signoff run signoff/latch.toml -j 5` of the same day, at the tt, ss and ff corners of the specification, 0 and 85 C where the row asks for both. The latch is the extraction of its drawn layout in every bench that holds it; the amplifier, the follower pair and the DAC are schematics with junction areas and estimated wire loads. The sign-off's own table marks every row of this configuration as met on the schematic for that reason, and the netlist column says which rows hold the extracted latch. The worst figure is given, with the spread of the others in parentheses.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| gain | 2.2 to 2.8 mV/fC | 2.7565 mV/fC (2.2571 to 2.7565) | ff, 100 fF, 0 C | schematic, latch extracted as load |
| phase_margin | at least 55 deg | 63.1 deg (63.1 to 69.9) | ff, 100 fF, 0 C, in reset | schematic, latch extracted as load |
| noise | at most 0.15 fC | 0.139 fC, estimate from .noise at v(sfp, sfn) | ss, 300 fF, 85 C | schematic, latch extracted as load |
| hit_typ, hit | 10 of 10 | 10 in every run | tt, ss and ff, 100 and 300 fF | latch extracted |
| quiet_typ, quiet | no flag in 100 cycles | 0 in every run | tt, ss and ff, 100 and 300 fF | latch extracted |
| offset | within 1.5 mV | 0.75 mV (-0.70 to 0.75) | ss, 85 C, sample 18 of 40 | latch extracted |
| latency | at most 25 ns | 21.63 ns (17.30 to 21.63), banks empty | ss, 300 fF, 85 C | latch extracted |
| power | at most 250 uW | 211.0 uW, analog channel; 213.8 uW with the idle logic | tt | latch extracted |
| inl (stretch) | at most 2 % | 1.09 % | ss | schematic, latch extracted as load |
| model_agreement | at most 0.3 fC | 0.126 fC (0.055 to 0.126) | ff | model against the channel, latch extracted |
| dispersion (stretch) | at most 0.4 fC | 0.184 fC (0.163 to 0.184) | ss | model |
| logic_bench, logic_reset | no failed check, no unknown output | 0, 0 | Icarus | RTL |
| setup_slack, hold_slack | at least 0 ns | 0.487 ns (slow), 0.148 ns (fast) | Liberty corners | routed standard cells |
| route_violations | none | 0 | | routed standard cells |
| open_loop_gain | at least 60 dB | 66.8 dB (66.8 to 75.4) | ss, 85 C | schematic |
| gain_wired, 5 fF from in to out | 2.2 to 2.8 mV/fC | 2.2294 mV/fC (2.2294 to 2.7227) | ss, 100 fF, 85 C | schematic, latch extracted as load |
| idle_power | at most 10 uW | 2.83 uW | typical Liberty | routed standard cells |
| phase_margin_reset | at least 55 deg | 64.8 deg | ff, 100 fF | schematic, latch extracted as load |
| trim_range | at least 30 mV each way | 32.25 mV (32.25 to 33.5) | ss, 0 C | latch extracted |
| channel_trim_hit, channel_trim_quiet | 10 of 10, no flag | 10, 0 (trim_n code 23) | ss, vlo 17 mV above vref | latch extracted |
| latency_trimmed | at most 25 ns | 22.52 ns (21.08 at 0 C), trim_n code 23 | ss, 300 fF, 85 C, vlo 17 mV above vref | latch extracted |
| latch_memory | no decision that differs from the one before, of 16 | 0 | ss, 0 and 85 C | latch extracted |
| dac_settle | at most 85 ns | 54.8 ns | ss | schematic |

The rows from open_loop_gain on are the project's own. The drawn latch's own rows are in the latch configuration:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| trim_step, one unit from an empty bank at the latch input | at most 0.9 mV | 0.790 mV (0.692 to 0.790) | ff, 85 C |
| offset_drawn, the empty latch's trip without mismatch | within 0.3 mV | 0.079 mV (0.039 to 0.079) | ff, 85 C |
| bank_carry, the largest carry of either bank in unit steps | at most 1.25 | 1.108 (1.029 to 1.108) | ff, 0 C |

The latency with the bank that calibration leaves, 22.52 ns at ss, 300 fF and 85 C, keeps 2.48 ns of margin to the 25 ns row, short of the 3 ns aimed at; `signoff/pending` lists it. With vlo 30 mV above vref, which calibration meets with trim_n code 47 (42 of the bank's 56 units), the same bench gave 22.65 ns (`signoff sim signoff/segcal.toml latency_trimmed --corner ss --at temp=85 --at cdet=300f --at vlo_shift=30m --samples 0`, 2026-12-23, before the decks took reltol=1e-3). `make mc CORNER=ss VDD=1.08 SEEDS=40 JOBS=3` of 2026-12-23 (6,085 CPU s) gave a trimmed sigma of 0.34 mV (0 C) and 0.38 mV (85 C) and a worst residue of 0.75 mV, against an untrimmed sigma of 5.4 to 5.5 mV and a worst of 14.5 mV; the datasheet gives the table. The datasheet, `doc/datasheet.md`, gives the power of each block and the rest of the results as a user guide, with plots.

![Drawn latch](doc/plots/segcal_latch_layout.png)

## Setup

You need:

| Tool | Version used here |
|---|---|
| IHP SG13G2 kit, with `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2` | as installed under /opt/pdk |
| ngspice with XSPICE and d_cosim | 45 |
| Icarus Verilog | 13.0 |
| Magic | 8.3.629 |
| KLayout | 0.30.8 |
| OpenROAD-flow-scripts, with `FLOW_HOME` pointing at its `flow` folder | as installed under /opt/orfs |
| Python | 3.11, with the packages of `requirements.txt` (`python3 -m pip install -r requirements.txt`) |
| `signoff`, the project's sign-off command | as installed |

`make tools` stops with a clear error that names the missing one when one of them (Magic, OpenROAD and FLOW_HOME included), or a Python package, is missing. A plain `make` builds the d_cosim logic and draws the latch (`build/layout/segcal_latch.gds`).

## Running it

On a fresh machine, run every bench once at the typical corner, without mismatch, with:

```
make typ
```

It runs every bench of `signoff/segcal.toml` that has a deck, JOBS/2 benches at a time with two runs each (JOBS is the number of cores unless you set it), prints each bench's figures as it ends, and closes with one table of every row that it ran (short name, figure, limit, met or not, and which blocks were extracted) and a verdict line. It writes into build/typ.new and replaces build/typ only at the end, refuses any setting other than JOBS and the tool names, names a run that reached the sign-off tool's time limit as not measured, and exits non-zero when a row is missed or not measured.

| Command | What it does |
|---|---|
| `make test` | the project's own tests, which CI calls |
| `make corners` | every bench at ss, tt and ff without mismatch, with the latency bench's fixed phases as a cross-check |
| `make mc CORNER=ss VDD=1.08 SEEDS=40` | the offset of each seed before and after trim, at 0 and 85 C (`TEMP=0,85`), with the mean, sigma and worst of each and the largest untrimmed offset against the trim range; a bad setting stops it before anything is deleted, a run replaces build/mc only once it has ended, and its settings are written beside its runs for the datasheet's label |
| `make crossings` | the shortest bench of each block at the crossings of the corners (see the crossings page) |
| `make layout`, `make pex`, `make layout-png` | the drawn latch, its extraction through `signoff extract`, and its picture |
| `make scurve` | the s-curve bench at tt, ss and ff, which runs the sign-off decks of gain, noise, DAC, latch and range for the model's block figures and bisects the threshold on its channel deck; the parameters are copied to `model/params` and the s-curves drawn (see the page "Channel model and s-curve") |
| `make flow`, `make flow-figures` | the calibration logic through the kit's stock OpenROAD flow, and its slack, route violations, area and power |
| `make logic` | the self-checking testbench of the calibration logic, driven from the model's chain, and the reset test |
| `make signoff` | `signoff run` on both configurations |
| `make datasheet` | `doc/datasheet.md` and its plots, from the last `make signoff` and `make mc`; it names every missing input with the command that makes it |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Run time

CI may run on a 2-core machine and is stopped at 120 minutes, so the benches are held to their CPU time; `.ci/run` prints the CPU seconds of the build, the tests, each configuration and the total against its budget of 10,800 s. The trim, range, latch and carry decks find their trips by successive approximation through d_cosim, and the latency decks bisect the pulse phase in one transient of trials. The note "Bench cost: trip searches and a looser tolerance" gives the method.

The table gives the CPU seconds of one run of each bench, measured with `/usr/bin/time -f "%U %S"` on single `signoff sim` runs of 2026-12-23 at the corner named (ss, 300 fF and 85 C for the latency benches), except the s-curve figure, which is the CPU time that the bench prints in the sign-off run, and the flow, which is `/usr/bin/time` of `flow/run.sh` from an empty folder.

| Bench | Runs in a sign-off run | CPU s a run |
|---|---|---|
| gain | 24 | 7 (tt) |
| loop | 18 | 7 (tt) |
| noise | 3 | 5 (ss) |
| linearity | 3 | 55 (ss) |
| dac | 3 | 6 (ss) |
| channel | 8 | 187 (tt; a run of the earlier landing, with a 55 ns wait before release) |
| trim | 80 (ss only) | 35 (ss; a run of the earlier landing) |
| latency | 12 | 75 (ss) |
| latency_trimmed | 2 (ss only) | 115 (ss) |
| power | 1 | 220 (tt) |
| range | 2 (ss only) | 81 (ss) |
| memory | 2 (ss only) | 65 (ss) |
| scurve | 3 | 162 (ss) |
| logic | 1 | 2 (no corner) |
| flow | 1 | 193 (no corner) |
| latch (latch configuration) | 6 | 100 (ss) |
| carry (latch configuration) | 4 (ss and ff) | 224 to 247 |

## Files

| Folder | Holds |
|---|---|
| cells | one subcircuit a block, the front end and the channel |
| layout | the Magic script of the drawn latch and the KLayout script that renders its picture |
| rtl | the calibration logic and its d_cosim wrapper |
| tb | the logic testbench, the reset test, the activity testbench of the flow's power and the testbench of the bench search |
| benches | ngspice decks, one a bench, the s-curve bench's channel deck, the shared setup (`setup.inc`, with every source impedance as a named parameter) and d_cosim bridges (`bridges.inc`), and the bench searches with their d_cosim wrappers |
| model | the channel model (`model/segcal.py`) and the fitted parameters of each corner, which `make scurve` writes |
| scripts | the Python scripts, run from the project's root as `python3 -m scripts.NAME`: the s-curve bench, the run-log reader, the make mc and make typ tables, the crossings table, the datasheet generator, the chain generator of the logic testbench and the reader of the flow's reports |
| mk, flow | the make fragments and the crossings configuration; the OpenROAD configuration, constraints, run script and power script of the calibration logic |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| tests | pytest of the scripts, the model, the cases in tests/cases and make mc's settings; the planted faults in tests/faults |
| doc | the datasheet and its template, the design review, the model's page, the crossings page, the notes of design failures and the plots |
