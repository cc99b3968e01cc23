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

The figures below are from `signoff run signoff/segcal.toml -j 8` and `signoff run signoff/latch.toml -j 8` of 2026-12-23 (the last full runs before the datasheet was built), at the tt, ss and ff corners of the specification. The latch is simulated from the extraction of its drawn layout in every bench that holds it. The amplifier, the follower pair and the DAC are schematics with junction areas and estimated wire loads, so a row that holds only them is a schematic figure. The worst figure over corners, pad capacitances, temperatures and samples is given, with the spread of the others in parentheses. The datasheet, `doc/datasheet.md`, gives the same results as a user guide, with plots.

| Row | Specification | Worst figure | Where | Netlist |
|---|---|---|---|---|
| gain | 2.2 to 2.8 mV/fC | 2.244 mV/fC (2.244 to 2.741) | ss, 300 fF | schematic |
| phase_margin | at least 55 deg | 63.2 deg (63.2 to 65.6) | ss, 300 fF, amplifier in reset | schematic, latch extracted as load |
| noise | at most 0.15 fC | 0.131 fC, estimate from .noise at v(sfp, sfn) | ss, 300 fF, 85 C | schematic, latch extracted as load |
| hit_typ | 10 of 10 | 10 | tt | latch extracted |
| quiet_typ | no flag in 100 cycles | 0 | tt | latch extracted |
| hit | 10 of 10 | 10 in every run | tt, ss and ff, 100 and 300 fF | latch extracted |
| quiet | no flag in 100 cycles | 0 in every run | tt, ss and ff, 100 and 300 fF | latch extracted |
| offset | within 1.5 mV | -1.20 mV (-1.20 to 1.15) | ss, 0 C, sample 4 of 40 | latch extracted |
| latency | at most 25 ns | 22.0 ns (20.1 to 22.0) | ss, 300 fF | latch extracted |
| power | at most 250 uW | 206.0 uW | tt | latch extracted |
| inl (stretch) | at most 2 % | 0.49 % | ff | schematic, latch extracted as load |
| model_agreement | at most 0.3 fC | 0.111 fC (0.033 to 0.111) | ss | model against the channel, latch extracted |
| dispersion (stretch) | at most 0.4 fC | 0.184 fC (0.172 to 0.184) | ss | model |
| logic_bench | no failed check | 0 | Icarus | RTL |
| logic_reset | no unknown output | 0 | Icarus | RTL |
| setup_slack | at least 0 ns | 0.344 ns (0.676 ns at the fast corner) | slow Liberty corner | routed standard cells |
| hold_slack | at least 0 ns | 0.158 ns (0.466 ns at the slow corner) | fast Liberty corner | routed standard cells |
| route_violations | none | 0 | | routed standard cells |
| phase_margin_reset | at least 55 deg | 63.2 deg | ss, 300 fF | schematic, latch extracted as load |
| trim_range | at least 30 mV each way | 36.1 mV (36.1 to 37.3) | ss, 0 C | latch extracted |
| channel_trim_hit | 10 of 10 | 10, trim_n code 23 | ss, vlo 17 mV above vref | latch extracted |
| channel_trim_quiet | no flag in 100 cycles | 0 | ss, vlo 17 mV above vref | latch extracted |
| latch_memory | no decision that differs from the one before, of 16 | 0 | ss, 0 and 85 C | latch extracted |
| dac_settle | at most 100 ns | 54.8 ns | ss | schematic |

The rows from phase_margin_reset on are the project's own. The sign-off's own table marks every row of this configuration as met on the schematic, because the amplifier, follower pair and DAC are schematics; the netlist column says which rows hold the extracted latch. The offset row's worst residue, 1.20 mV, equals the aim of one trim step plus the search's resolution. The drawn bank's carry from code 7 to 8 still moves the trip by 1.75 unit steps, which the note "Drawn trim banks were not binary through the load on their floating bottom plates" describes.

The model's 50% point lies 0.11 fC below the transistor threshold at ss and 0.09 fC below it at ff. These corners carry no mismatch, so each channel ends calibration with one particular residue, while the model takes the residue as spread over one trim step on the side of the sign decision; that alone allows up to 0.16 fC. The page "Channel model and s-curve" gives the model, its fit and its results.

The power at typical divides into the amplifier (65.1 uW), the follower pair (20.4 uW), the drawn latch with its clock buffer (108.4 uW), the bias references (12.1 uW) and the DAC string (under 0.001 uW). The latch draws 23 uW more than its schematic did, for the 372.8 fF of drawn wiring that it charges every cycle.

The drawn latch is 100 um by 82.4 um (8237.5 um2). It passes the kit's KLayout DRC and matches its schematic in LVS (279 devices, 18 ports), and its extraction adds 372.8 fF of wiring capacitance, of which about 44 fF sits on each internal node. Its rows, on the extraction, are in the latch configuration:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| trim_step, one unit from an empty bank at the latch input | at most 0.9 mV | 0.80 mV (0.68 to 0.80) | ff, 0 C |
| offset_drawn, the empty latch's trip without mismatch | within 0.3 mV | 0.08 mV (0.04 to 0.08) | tt, 0 C |

At the latch input the decision takes 3.8 ns at ss and 85 C and 1.5 ns at ff and 0 C from the clock edge, and the latch draws 92 uW (ss) to 130 uW (ff) at 100 MHz, from the same runs. Both configurations ended on 2026-12-23 with SIGNOFF PASS, each planted fault caught (the feedback capacitor by the gain row, the DAC filter capacitor by dac_settle, the bank unit by LVS and the logic's one-step rule by the logic bench).

![Drawn latch](doc/plots/segcal_latch_layout.png)

## Blocks

| Block | Cell | Ports |
|---|---|---|
| Charge amplifier | `cells/segcal_csa.spice` | in out vref rst ibias vdd vss |
| Follower pair | `cells/segcal_follower.spice` | inp inn outp outn ibias vdd vss |
| Threshold DAC | `cells/segcal_dac.spice` | code0 code1 code2 code3 code4 vlo vhi out vdd vss |
| Latch | `cells/segcal_latch.spice`, drawn by `layout/segcal_latch.tcl` | inp inn clk trimp0..trimp5 trimn0..trimn5 hit vdd vss |
| Calibration logic | `rtl/segcal_cal.sv` | clk rst_n start hit thr_code[4:0] in, trim_p[5:0] trim_n[5:0] dac_code[4:0] busy out |

`cells/segcal_channel.spice` wires the four blocks and is included by the benches. Every block is hand-written SPICE on sg13_lv devices, and every bias is mirrored from a 5 uA bench current. The latch's schematic carries no estimated wire loads, because its extraction replaces them. Its fixed capacitance C0 is 9.7 um a side, sized together with the 44 fF of drawn wiring on each internal node.

## Calibration

The bench holds rst high, so the amplifier is a unity-gain buffer at vref plus its offset, and the logic holds dac_code at 0 while busy. A search takes seven decisions. The first, with both banks empty, gives the sign. A hit (inp above inn) at that decision selects trim_p, the bank on node p of the inp side, and otherwise trim_n. Six more decisions then set that bank from its MSB down, keeping a bit while the decision that follows still equals the sign. The logic registers on the falling clock edge, so each new trim settles while the latch precharges.

A hit that arrives during calibration can spoil a decision, so the search is repeated from empty banks until two successive searches agree within one step, four searches at most. For this comparison a code of k units on trim_p counts as +k and one on trim_n as -k. When two agreeing codes differ by one step, the larger is loaded. If four searches pass without two successive ones agreeing, the largest code of the four is loaded, the earliest on a tie. A doubtful choice takes the larger code because a code n steps short of the right one leaves n to n + 1 steps of offset, while one n steps past it leaves n - 1 to n. Busy stays high through every search and falls at the edge that loads the code, so calibration takes 14, 21 or 28 cycles. dac_code then takes thr_code, and the bench waits 55 ns for the DAC to settle before it releases rst.

Start calibration only once the front end has settled after power-up. The amplifier's 1 pF load and the followers' 0.4 pF loads take about 70 ns to charge at tt, and a search that begins earlier sees a false sign. At ss, dac_out still moves by about 0.8 mV during the first search of the channel bench, which starts 117 ns after the supply has settled, and the second search corrects it.

The hit flag reaches the logic about 4 ns after the rising edge at the slow corner, 1 ns before the falling edge that registers it. The logic therefore works out its next state for both values of hit from its registers alone and lets hit pick one at the last gate (`segcal_select`, kept as a module of its own in synthesis). The note "A 4 fC hit during calibration did not disturb it" gives the cases that test the repeated search on the transistors.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic and KLayout, Python 3.11 with pytest, and `signoff`, the project's sign-off command. The Makefile stops with a clear error when one of them is missing.

A plain `make` builds the d_cosim logic and draws the latch (`build/layout/segcal_latch.gds`). On a fresh machine, run every bench once at the typical corner, without mismatch, and print its figures with:

```
make typ
```

It runs four benches at a time and prints each bench's figures as it ends, in 5 minutes and 1,670 CPU s (measured with `/usr/bin/time make typ` on 2026-12-23) on the 8-core machine that runs CI.

| Command | What it does |
|---|---|
| `make test` | the project's own tests, which CI calls |
| `make corners` | every bench at ss, tt and ff without mismatch, with the latency bench's fixed phases as a cross-check |
| `make mc CORNER=ss VDD=1.08 SEEDS=40` | the offset of each seed before and after trim, at 0 and 85 C (`TEMP=0,85`), with the mean, sigma and worst of each and the largest untrimmed offset against the trim range |
| `make crossings` | the shortest bench of each block at the crossings of the corners (see the crossings page) |
| `make layout`, `make pex`, `make layout-png` | the drawn latch, its extraction through `signoff extract`, and its picture |
| `make scurve` | the s-curve bench at tt, ss and ff: the model fitted from its block runs against the channel's bisected threshold, the parameters copied to `model/params` and the s-curves drawn (see the page "Channel model and s-curve") |
| `make flow`, `make flow-figures` | the calibration logic through the kit's stock OpenROAD flow, and its slack, route violations and area |
| `make logic` | the self-checking testbench of the calibration logic, driven from the model's chain, and the reset test |
| `make signoff` | `signoff run` on both configurations |
| `make datasheet` | `doc/datasheet.md` and its plots, from the last `make signoff` and `make mc` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

`make mc` runs the trim bench with `untrimmed=1`, which adds a coarse search of the offset before calibration (8 bits of 0.5 mV about vref), and the range bench at the same corner, and prints the table with `mk/mc_table.py`. Its run with `make mc CORNER=ss VDD=1.08 SEEDS=40 JOBS=4` of 2026-12-23, with the repeated search, took 6,285 CPU s (39 minutes on 8 cores shared with a sign-off run) and gave, on the drawn latch:

| Temperature | Offset | Mean | Sigma | Worst |
|---|---|---|---|---|
| 0 C | before trim | -0.38 mV | 5.61 mV | 14.0 mV |
| 0 C | after trim | -0.11 mV | 0.49 mV | -1.20 mV |
| 85 C | before trim | -0.46 mV | 5.74 mV | 15.0 mV |
| 85 C | after trim | -0.08 mV | 0.51 mV | 1.25 mV |

The largest untrimmed offset, 15.0 mV at 85 C, lies well inside the trim range of 36.1 mV (0 C) and 37.3 mV (85 C) each way. The untrimmed offsets are read at 0.5 mV and the trimmed ones at 0.05 mV. Sample 33 at 85 C ends at 1.25 mV here and at 1.15 mV in the offset row, where calibration runs from the operating point without the coarse search before it. The run with 200 seeds would take about 31,000 CPU s and has not been made; it is listed in `signoff/pending`.

## Run time

CI may run on a 2-core machine and is stopped at 120 minutes, so the benches are held to their CPU time. The trim, range and latch decks find their trips by successive approximation through d_cosim, and the latency deck bisects the pulse phase. The note "Bench cost: trip searches and a looser tolerance" gives the method and shows, side by side, that the looser tolerance of the trim, range, latch and channel decks moves none of their figures.

The table gives the CPU seconds of one run of each bench. The figures for gain, loop, noise, linearity, dac, latency, power, range, memory and latch are from the times of each run folder of the sign-off runs of 2026-12-23 made before the repeated search, which did not change those decks. The trim and channel figures are from single runs with `/usr/bin/time` after the repeated search, the scurve figures are the CPU time that the bench prints in the last sign-off run, and the flow figure is `/usr/bin/time` of `flow/run.sh`.

| Bench | Runs in a sign-off run | CPU s a run, tt | CPU s a run, ss |
|---|---|---|---|
| gain | 6 | 8 | 8 |
| loop | 9 | 8 | 9 |
| noise | 3 | 3 | 4 |
| linearity | 3 | 62 | 69 |
| dac | 3 | 6 | 6 |
| channel | 8 | 187 | 187 |
| trim | 80 (ss only) | | 35 |
| latency | 6 | 141 | 134 |
| power | 1 | 289 | |
| range | 2 (ss only) | | 115 |
| memory | 2 (ss only) | | 89 |
| scurve | 3 | 179 | 178 |
| latch (latch configuration) | 6 | 103 | 100 |
| logic | 1 | 3 | no corner |
| flow | 1 | 286 | no corner |

The last sign-off runs before the datasheet, on 2026-12-23, took 6,599 CPU s for segcal (17 minutes on 8 cores, with the flow already built; the flow adds about 290 CPU s on a clean clone) and 531 CPU s for the latch, measured with `/usr/bin/time` while `make mc` shared the cores. The budget of `.ci/run` is 10,800 CPU s, which lets a 2-core machine finish within 90 minutes, and `.ci/run` prints the CPU seconds of the build, the tests, each configuration and the total against it.

## Files

| Folder | Holds |
|---|---|
| cells | one subcircuit a block, and the channel |
| layout | the Magic script of the drawn latch and the script that renders its picture |
| rtl, mk | the calibration logic, its d_cosim wrapper, the make fragments, the crossings configuration, the table scripts and the datasheet generator |
| model | the channel model (`model/segcal.py`), the s-curve bench, the chain generator of the logic testbench, and the fitted parameters of each corner, which `make scurve` writes |
| flow | the OpenROAD configuration, constraints and run script of the calibration logic, and the reader of its reports |
| tb | the logic testbench, the reset test and the testbench of the bench search |
| benches | ngspice decks, one a bench, their shared harness, and the bench search with its d_cosim wrappers |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| tests | pytest of the cases in tests/cases, of the d_cosim path, of the bench search, of the model, of the flow's report reader, of the datasheet's readers and of the make mc table; the planted faults in tests/faults |
| doc | the datasheet and its template, the design review, the model's page, the crossings page, the notes of design failures and the plots |
