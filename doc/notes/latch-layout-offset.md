# Drawn latch trips off centre and loads its nodes with 52 fF

**Seen.** The first drawn latch passed DRC and LVS. The latch bench was then run on its extraction (`signoff run signoff/latch.toml -j 2`, 2026-12-23, stopped after the tt runs at 0 and 85 C). That run still had 1 um precharge devices XM7 and XM8, which are now 4 um wide. Copies a, b and e, whose ramps span only 0.5 to 1 mV around zero, never flagged in 805 ns. Every figure of the bench was then void, so the trim_step row has no figure. Copies c and d (a full bank on one side, ramps of 40 mV) did trip:

| run | trip, full bank on p | trip, full bank on n |
|---|---|---|
| tt, 0 C | 34.9 mV | -27.7 mV |
| tt, 85 C | 36.9 mV | -28.7 mV |

The two trips are not symmetric about zero. If both sides have equal range, the empty latch trips near +3.6 mV at the latch input. The schematic gave an untrimmed offset of zero at tt, and each side's range was 37.4 mV.

The extraction (`make pex`) puts 52.2 fF of wiring on p and 52.8 fF on n, against the 5 fF that the schematic estimated. About 17 fF of this goes to vss, and 25 fF goes to the bottom-plate nodes fp0..fp5 (10.8 fF to fp5 and 1.6 fF to fp0, which is three quarters of a unit).

**Cause.** Neither cause has been proved by a run yet. The layout has these routing asymmetries between the two sides:

| Coupling | inp side | inn side |
|---|---|---|
| input to the opposite internal node | inp to n, 1.69 fF | inn to p, 0.80 fF |
| internal node to its output | p to outp, 3.07 fF | n to outn, 2.67 fF |
| output to clkd | outp, 2.52 fF | outn, 1.72 fF |
| output to clk | outp, 0.03 fF | outn, 0.70 fF |

The core row stacks the tracks outp, then outn, directly over the p and n track. outp therefore runs beside p, and outn lies one track further away. In the quad, the p and n tracks and the inp and inn tracks sit at different heights, so each input crosses the opposite drain line a different number of times. The clock buffer sits left of the axis for XMC1 and right of it for XMC2. A capacitance difference of 1 fF on 230 fF accounts for only about 0.2 mV, so the +3.6 mV also needs a cause in the devices or in kickback through the inputs' 10 kOhm source. The extra load on p and n comes from the TopMetal1 sheet over the bank, which couples to every bottom plate and to the bit lines in Metal4 that run beneath it.

**Fix.** Not done yet. The planned changes are as follows:
- Stack the core tracks so that outp and outn both lie next to the p and n track.
- Swap the order of the quad tracks between the top and the bottom.
- Mirror the clock buffer about the axis.
- Replace the TopMetal1 sheet with straps over the unit rows, and move the bit lines away from the sheet.
- Rerun `signoff sim signoff/latch.toml latch --corner tt --samples 0` on the extraction, with v(xa.p) and v(xa.n) saved, to find the offset's source before the bench's ramps are touched.
