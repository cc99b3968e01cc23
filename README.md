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

Every row of the specification and of the project passes: `signoff run signoff/segcal.toml -j 5` of 2026-12-24 ended with SIGNOFF PASS (35 of 35 rows and 3 of 3 planted faults), and `signoff run signoff/latch.toml -j 5` of the same day with SIGNOFF PASS. The latch is the extraction of its drawn layout in every bench that holds it, and the amplifier, the follower pair and the DAC are schematics with junction areas and estimated wire loads. The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from those two runs and `make mc` and gives every row with its worst corner, the spread and the netlist, so the README keeps only the headline figures of the same runs:

| Figure | Limit | Worst | Where |
|---|---|---|---|
| gain | 2.2 to 2.8 mV/fC | 2.2563 to 2.756 mV/fC | ss and ff |
| noise, estimate from .noise | at most 0.15 fC | 0.147 fC | ss, 300 fF, 85 C |
| offset after trim, 40 seeds | within 1.5 mV | 0.75 mV | ss, 85 C |
| latency, 40 fC at the worst phase, 10 ns pulse | at most 25 ns | 20.86 ns, 22.14 ns with the bank that calibration leaves | ss, 300 fF, 85 C |
| power, logic idle | at most 250 uW | 241.5 uW, and 2.86 uW of gated logic | tt |
| amp_out 150 ns after a 1.1 pF array meets it after 120 fC | within 39 uV | 26.3 uV | ss, 300 fF, 85 C |
| latch decision 0.1 mV past the trip with a full bank | at most 5.2 ns, the flow's budget for hit | 5.008 ns | ss, 85 C |

`signoff/pending` lists what is still open, each with its reason and best figure.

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

CI may run on a 2-core machine, or one up to three times slower, and is stopped at 120 minutes, so the benches are held to their CPU time. `.ci/run` first times the gain bench at tt (`signoff sim signoff/segcal.toml gain --corner tt --samples 0`, 8 runs), and then prints the CPU seconds of the build, the tests and each configuration, the total against its budget of 10,800 s and as a multiple of that gain bench against a budget of 110, its wall time and the least time that two cores of the same speed would need. The multiple holds from one machine of this kind to the next. The trim, range, latch and carry decks find their trips by successive approximation through d_cosim, and the latency decks bisect the pulse phase in one transient of trials. The note "Bench cost: trip searches and a looser tolerance" gives the method and the side-by-side runs that show which cuts left every figure in place.

Timed on 2026-12-24 on this kind of machine (8 cores), with `/usr/bin/time` around each command and other runs sharing the machine (load 6 to 12), so the wall times are upper bounds:

| Command | CPU s | Wall time |
|---|---|---|
| gain bench at tt, the reference (quiet machine, 2026-12-23) | 68 | |
| `signoff run signoff/segcal.toml -j 5` | 9,039 | 33 min 35 s |
| `signoff run signoff/latch.toml -j 5` | 1,839 | 7 min 14 s |
| `make test` | 640 | 27 min 5 s |
| `make scurve JOBS=3` | 1,050 | 6 min 4 s |
| `make mc CORNER=ss VDD=1.08 SEEDS=40 JOBS=3` | 5,702 | 34 min 20 s |
| `make typ JOBS=5` on a clean clone (28 rows met, with the verdict line) | 2,534 | 12 min 33 s |
| `.ci/run` on a clean clone of commit 47114cf, with an empty HOME and the machine otherwise quiet: build 4, reference 62, tests 492, latch 1,538, segcal 7,928 | 10,025 | 26 min 21 s |

That run printed 161.7 times its own gain bench at tt (62 CPU s), under the budget of 10,800 CPU s but over the budget of 110 gain benches, which `signoff/pending` records. On 2 cores of the same speed it needs at least 83 minutes. On 8 cores of a machine three times slower it would need about 80 minutes, and on 2 cores of such a machine it would run past CI's 120 minutes.

The table gives the CPU seconds of one run of each bench, from single `signoff sim` runs of 2026-12-23 and 2026-12-24 at the corner named (the notes "Bench cost: trip searches and a looser tolerance" and "Charge amplifier: large hits" give the commands), except the s-curve figure, which the bench prints in `make scurve`, and the flow, which is `/usr/bin/time` of `flow/run.sh` from an empty folder.

| Bench | Runs in a sign-off run | CPU s a run |
|---|---|---|
| gain | 24 | 7 (tt) |
| loop | 33 | 10 to 13 (tt) |
| noise | 3 | 5 (ss) |
| linearity | 12 | 67 (tt) |
| settle | 2 | 26 (ss), 27 (ff) |
| dac | 6 | 7 to 9 (ss) |
| decision | 1 | 81 (ss, 85 C) |
| channel | 8 | 154 (tt), 155 (ss, 85 C, vlo 17 mV above vref) |
| trim | 80 (ss only) | 47 (tt), 353 for eight seeds at ss, 0 C |
| latency | 12 | 83 to 93 (ss) |
| latency_trimmed | 2 (ss only) | 136 to 195 (ss) |
| power | 1 | 154 to 163 (tt) |
| range | 2 (ss only) | 99 (tt) |
| memory | 2 (ss only) | 65 (ss) |
| scurve | 3 | 342 to 348 |
| logic | 1 | 2 (no corner) |
| flow | 1 | 285 to 305 (no corner) |
| latch (latch configuration) | 6 | 76 (tt) |
| carry (latch configuration) | 4 (ss and ff) | 259 (ss, 0 C) to 317 (tt) |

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
