# Latch decisions that remembered the one before

**Seen.** The offset row of the run `signoff run signoff/segcal.toml -j 4` of 2026-12-22
gave its worst figure, -1.151 mV, at ss, 85 C, sample 10 of 40 (trim_p code 6). That seed's
run folder was rerun by hand (`ngspice -b run.sp` with sfp, sfn, amp_out and dac_out saved;
the date of the rerun was not recorded). Along the measuring ramp, hit toggled 1, 0, 1, 0
over 0.6 mV of vref, from -1.15 to -0.55 mV, before it stayed high. At each rising edge
sfp - sfn lay 0.12 to 0.16 mV below the course of the ramp after a flagged decision and
about 0.11 mV above it after an unflagged one, and it did not order the decisions either (a
flag at +0.011 mV, a miss at +0.126 mV). The first flag therefore read -1.151 mV where the
decisions settle from -0.55 mV, and the search decided with the same memory. Over the 80
runs each bank's residues spread over 1.2 to 1.3 mV, against a largest trim step of
0.71 mV at the latch input.

The fault needs no mismatch. The follower pair and the latch alone, fed from an amp_out
stand-in through 1 kOhm with the DAC at code 0 (the memory bench, see below), alternate at
every decision when the input is held 0.1 mV past the trip, at ss and tt alike.

Later, on the extraction of the first symmetric drawn latch, the memory row failed in
`signoff run signoff/segcal.toml -j 8` of 2026-12-23: at ss, 0 and 85 C the bench found a
trip of -0.031 and -0.594 mV, and at 0.1 mV past it the first decision flagged and the
next 15 did not.

**Cause.** The precharge devices of the internal nodes, XM7 and XM8, were 1 um wide and did
not finish in the 5 ns low phase. At ss, 1.08 V and 85 C, p and n stood 13 to 18 mV below
vdd at the next rising edge (23 mV with a full bank), and not equally. The winner of a decision has its output node
at 0 V, tied to its internal node through its cross-coupled NMOS, so in the precharge that
node is charged by both its own PMOS and the output's PMOS (XM9 or XM10) and starts ahead.
The loser's output node stays at vdd and joins only later. The previous winner then
reached the next edge 1.8 to 2.1 mV higher than the other node, which favours the other
side.

The same uneven start reaches the inputs. Half a nanosecond into the precharge, p - n
reached 39 mV while the input pair was still conducting, and that step coupled into sfp and
sfn. Each follower sinks a rising step at once but recovers from a falling one only with
its 7 uA source, so the followers were still 0.2 mV apart at the edge, again against the
last decision. Both traces push the next decision the other way, which is why the hit
alternates.

The state at the rising edge was read from held inputs 1 mV either side of the trip (ss,
85 C, no mismatch, 16 decisions; runs of 2026-12-23 by hand from the memory bench's circuit
with the inner nodes saved). The deviation of sfp - sfn is taken from its value at the
operating point, where no decision has yet been made.

| At the rising edge | 1 um, after a flag | 1 um, after a miss | 4 um, after a flag | 4 um, after a miss |
|---|---|---|---|---|
| p | 1064.4 mV | 1062.3 mV | 1079.9 mV | 1079.9 mV |
| p - n | +2.07 mV | -2.07 mV | 0.00 mV | 0.00 mV |
| sfp - sfn, deviation | -125 uV | +75 uV | -40 uV | -19 uV |
| peak of p - n in the precharge before | 38.7 mV | -38.7 mV | 18.3 mV | -18.3 mV |

The 1 um figures are of the latch with its estimated wire loads. Without them the latch
gave p - n of 1.77 mV and the same 0.2 mV between the followers.

On the drawn latch the row failed through two effects of the bench, not of the circuit,
read from hand reruns of its run folders with the inner nodes saved:

- At the operating point the drawn latch's SR latch sat halfway (hit at 0.53 V) until the
  first decision, where the schematic's tips over before the first edge. The trip taken from
  that start is not one that the running channel ever sees. With hit set either way by
  `.ic`, the trip from rest was +0.08 to +0.11 mV.
- Under a running clock the followers carry the latch's steady kickback, which moved sfp -
  sfn by -86 uV (0 C) and -76 uV (85 C) after a run of misses, against -33 uV on the
  schematic. The trip in steady clocking therefore lay about 0.2 mV, 0.1 mV above the trip
  from rest, which left the held input at the steady trip. Calibration trims this offset
  like any other, because it also decides under a running clock.

The internal nodes of the drawn latch themselves showed no memory: at every edge p and n
stood at 1079.96 mV with p - n at 0.000 mV, after flags and after misses. The difference
in sfp - sfn between a run of flags and a run of misses was 24 uV at 0 C and 27 uV at
85 C, of the same order as the schematic's.

**Fix.** XM7 and XM8 are 4 um wide (they were 1 um, with as, ad, ps and pd scaled to
1.36p and 8.68u). The internal nodes now reach vdd within 0.1 mV by the next edge at ss,
85 C (0.04 mV with a full bank on p), the two nodes start within 2 uV of each other, and the trace left in the followers
fell from 200 uV to 21 uV between a flag and a miss.

Other cures were tried on the same circuit, with the cell's estimated wire loads still in
place, each judged by the difference in sfp - sfn at the edge between a run of flags and a
run of misses:

| Change | Difference at the edge | p - n at the edge |
|---|---|---|
| none (1 um precharge) | 200 uV | 2.07 mV |
| PMOS equalizer p to n on clkd, 1 um | 138 uV | 0.01 mV |
| transmission-gate equalizer p to n, 1 um each | 120 uV | 0.01 mV |
| transmission-gate equalizer p to n, 4 um each | 49 uV | 0.00 mV |
| XM7 and XM8 at 2 um | 75 uV | 0.01 mV |
| XM7 and XM8 at 4 um | 19 uV | 0.00 mV |
| XM7 and XM8 at 8 um | 1 uV | 0.00 mV |

An equalizer removes the difference between the nodes at the edge but not the step that
the followers see early in the precharge, because it is weak while the nodes are low.
4 um was taken because it leaves a fifth of the memory bench's 0.1 mV margin at a small
cost in the clock load.

For the drawn latch the memory bench was changed, not the circuit. The bench sets hit low
at the operating point with `.ic`, and takes the trip by bisection on the sixth of six
decisions at each input, so that the trip is the steady one and the 0.1 mV margin tests
only the memory. With it the extraction gave 16 flags and no alternation at ss, 0 and 85 C
(trips 0.219 and 0.188 mV,
`signoff sim signoff/segcal.toml memory --corner ss --at temp=0,85 --samples 0`,
2026-12-23). The same bench on the cell with the 1 um precharge devices still gave 8 flags
and 15 alternations at ss, 85 C (through the configuration copy of the runs below,
2026-12-23), so the row still catches the fault that it was made for.

**Memory bench.** `benches/memory.sp` holds the follower pair and the latch (empty banks,
DAC at code 0) as the range bench does. As first made, it found the trip by bisection on
the first decision of short runs from the operating point, which carry no memory, over -4
to 4 mV in nine steps (16 uV); it now takes the trip from the sixth of six decisions, with
hit set low by `.ic`, as the Fix above describes. It then holds amp_out 0.1 mV, one step
of the trim bench's ramp, past that trip for 16 decisions and prints `flagged` and
`alternations`. A decision that cannot be read or does not resolve stops the deck with an
error. One run costs about 38 CPU s.

| Latch | ss, 0 C | ss, 85 C | tt, 27 C | tt, 0 C | tt, 85 C |
|---|---|---|---|---|---|
| 1 um precharge, flagged of 16 | 8 | 8 | 8 | 8 | 8 |
| 1 um precharge, alternations | 15 | 15 | 15 | 15 | 15 |
| 4 um precharge, flagged of 16 | 16 | 16 | 16 | 16 | 16 |
| 4 um precharge, alternations | 0 | 0 | 0 | 0 | 0 |

The ss and tt 0 C and 85 C figures are from `signoff sim CONFIG memory --corner ss` (and
`--corner tt`) `--samples 0 -j 1` of 2026-12-23, through a copy of the configuration with
the memory bench added and, for the 1 um rows, the latch as it was with its estimated wire
loads. The tt, 27 C figures are hand runs of the same deck on the same day (for the 4 um row, on
the cell as committed). The latch
without wire loads and with the 1 um precharge also gave 8 flagged and 15 alternations at
ss, 85 C by hand.

**Latch figures.** The latch alone, on the schematic, at ss (1.08 V, 0 C), and the channel
power at tt:

| Figure | 1 um precharge | 4 um precharge |
|---|---|---|
| largest step, ramp bench (latch bench of 2026-12-22) | 0.683 mV | 0.681 mV |
| range each way at the latch input, ramp bench | 33.4 mV | 33.6 mV |
| decision time, ramp bench | 3.3 ns | 3.31 ns |
| step p and n, search bench (latch bench of 2026-12-23) | 1.00 and 0.80 mV | 0.72 and 0.68 mV |
| decision time, search bench | 3.1 ns | 3.3 ns |
| trim range at amp_out, range bench, ss 0 C and 85 C | 34.0 mV (0 C) | 35.0 and 36.0 mV |
| latch power at tt | 84.9 uW (81.2 uW without wire loads) | 83.7 uW |
| channel power at tt | 182.5 uW (178.8 uW without wire loads) | 181.3 uW |

The 1 um column of the ramp bench is the README's run of 2026-12-22, with the estimated wire
loads. Its 4 um column is `signoff sim signoff/segcal.toml latch --corner ss --samples 0`
of 2026-12-23, after the wire loads had been removed from the cell. The search bench
figures are `signoff sim ... latch --corner ss --schematic --samples 0` of 2026-12-23, on
the cell without wire loads, before and after the change. The search bench's 1.0 mV step
before the change is read as the memory's doing, because its search decides on held
inputs after decisions of either sign, and after the change it agrees with the ramp bench. The range and power figures after the change are
`signoff sim signoff/segcal.toml range --corner ss --samples 0` and `power --corner tt`
of 2026-12-23, without wire loads. The wider devices add about 2.5 uW to the latch at tt.
