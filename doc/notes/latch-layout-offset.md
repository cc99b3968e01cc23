# Drawn latch tripped 3 mV off centre through the clock's coupling to one output

**Seen.** The first drawn latch passed DRC and LVS, but on its extraction the empty latch tripped well away from zero. The latch bench (`signoff sim build/layout2/before.toml latch --corner tt --samples 0 -j 2`, 2026-12-23, the first layout kept as `build/layout2/before.gds`, XM7 and XM8 4 um wide) gave at the latch input:

| run | offset0_mv | step_p_mv | step_n_mv | delay_ns | power_uw |
|---|---|---|---|---|---|
| tt, 0 C | 2.72 | 0.56 | 0.52 | 2.4 | 116 |
| tt, 85 C | 3.12 | 0.56 | 0.48 | 2.8 | 117 |

The schematic trips at zero. The extraction also put 52.4 fF of wiring on p and 52.9 fF on n, of which 24.7 fF went to the bottom plates (10.8 fF to fp5 and 1.6 fF to fp0, three quarters of a unit).

**Cause.** The devices of the extraction are exact mirror images. A script that maps every p-side net to its n-side mirror found the same sizes, finger counts and junction areas on both sides, so the offset had to come from the wiring. The couplings that differed most between mirror pairs were these:

| Coupling | p side | n side |
|---|---|---|
| clkd to the output | outp 2.31 fF | outn 1.53 fF |
| clk to the output | outp 0.03 fF | outn 0.70 fF |
| input to the far internal node | inn to p 0.80 fF | inp to n 1.69 fF |
| internal node to its output | p to outp 2.91 fF | n to outn 2.50 fF |
| clkd to the internal node | p 1.92 fF | n 2.05 fF |

To find which of them matters, the run folder of an earlier run of the bench at tt and 85 C, made before the bench took `reltol=1e-3`, was rerun by hand (`SPICE_USERINIT_DIR=<out>/spice ngspice -b run.sp`) with each of the three copies given its own version of the extracted latch, in which one group of mirror couplings was set to the mean of the pair. Every bank was empty. The trips were:

| Version of the extracted latch | Trip |
|---|---|
| as extracted | +3.08 mV |
| every mirror pair at its mean | +0.04 mV |
| clkd to outp and outn only | -2.24 mV |
| clk to outp and outn only | +4.00 mV |
| every coupling of clk, clkb and clkd | -1.12 mV |
| every coupling of inp and inn | +3.40 mV |

The 0.78 fF that clkd has in excess on outp moves the trip by +5.3 mV on its own, about 7 mV for each femtofarad. The clock's 0.67 fF in excess on outn takes back 0.9 mV, the input couplings 0.3 mV, and the rest of the wiring 0.8 mV. The waveforms (v(xa.outp), v(xa.outn), v(xa.p) and v(xa.n) saved) show how. At the rising edge, clkd lifts both outputs above vdd as the precharge devices turn off, outp to 1.32 V, and 0.1 ns later outp stands 20 mV above outn, before the pair has moved p and n apart. The outputs then float until the cross-coupled pair turns on, so the input has to make up this lead, which is worth 3 mV.

The asymmetry came from the core row. The clock buffer had XMC1 left of the axis and XMC2 right of it, and clkb rose to the bank drivers at x = -0.6. The outp and outn tracks each ran the full width of the row, outp directly above the p and n track and outn one track higher, so the two outputs met the clock lines at different places and lengths. In the quad, the tracks of p, n, inp and inn lay at four different heights, which gave inp twice the coupling to n that inn had to p.

**Fix.** The layout is now drawn so that every net has its mirror image:
- The clock buffer is split into two mirrored halves at the ends of the core row (XMC1 at 12.9 um and XMC2 at 14.3 um from the axis, each at half width). LVS merges the halves. clk, clkb and clkd run the full width, clkb rises at 13.6 um on both sides, and clkd falls to the tail on the axis, which now has a gate contact at both ends.
- Each core track carries one net on the left and its mirror on the right. The outputs and the two lines of the SR latch change sides at the axis in a crossover of two Metal4 risers at 0.4 um either side of the axis and a 1.8 um Metal5 bridge. That bridge is the only piece that is not mirrored, and no clock line passes near it.
- In the quad, the nets that cross the axis lie on both sides of the pair that does not (inp above p and n, inn below, at the top, and n above inp and inn, p below, at the bottom). The inn riser and two short stubs make every crossing of a riser with a track occur on both sides.
- The TopMetal1 sheet over each bank was replaced by one strap a row with a bar over column 4, and the bit lines were moved under the bottom plates, which screen them from the straps. The internal node reaches the array through a small tap with no plate over any bit line.

**After.** The latch bench on the new extraction (`signoff sim signoff/latch.toml latch --corner tt --samples 0 -j 2 --out build/layout2/latch_tt`, and the same with `--corner ss`, 2026-12-23) gave:

| run | offset0_mv | step_p_mv | step_n_mv | delay_ns | power_uw |
|---|---|---|---|---|---|
| tt, 0 C | 0.04 | 0.60 | 0.60 | 2.5 | 120 |
| tt, 85 C | 0.08 | 0.60 | 0.64 | 2.7 | 120 |
| ss, 0 C | 0.04 | 0.52 | 0.52 | 3.9 | 101 |
| ss, 85 C | 0.08 | 0.56 | 0.56 | 4.2 | 100 |

The search resolves 40 uV, so 0.04 mV is the first code above zero. The schematic (`signoff sim signoff/segcal.toml latch --corner tt --samples 0 --schematic`, and the same with `--corner ss`, 2026-12-23) gave an offset of 0, steps of 0.80 and 0.76 mV, 2.0 ns and 85 uW at tt, and 0, 0.72 and 0.68 mV, 3.3 ns and 72 uW at ss.

Every mirror pair of couplings now agrees within 0.07 fF (clkd to outp 1.802 fF, to outn 1.799 fF, inn to p 1.72 fF, inp to n 1.69 fF). Node p carries 43.9 fF of wiring and n 43.9 fF. Of this, 17.7 fF goes to the bottom plates, between 0.25 and 0.30 fF a unit for bits 1 to 5 and 0.38 fF for the single unit of bit 0. Most of it is the kit unit's own TopMetal1 pad over its 2.35 um Metal5 plate, which scales with the bit. The trim steps on the extraction are smaller than on the schematic for a reason of their own, which the note on the load of the floating bottom plates describes.
