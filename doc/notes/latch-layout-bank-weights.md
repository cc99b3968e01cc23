# Drawn trim banks were not binary through the load on their floating bottom plates

**Seen.** The sign-off run of 2026-12-23 (`signoff run signoff/segcal.toml`, on the drawn latch of that day) ended 10 of 80 seeds with trim codes 3, 7 or 23 and residues of 1.1 to 2.95 mV against the specification's 1.5 mV, and the channel at ss with vlo 17 mV above vref ended on trim_n code 23. Those codes sit just below a carry, where the search keeps a bit that is larger than everything below it plus one step.

The bank was then measured on the extraction of that layout. A copy of the run folder of `signoff sim signoff/latch.toml latch --corner ss --samples 0` (ss, 1.08 V, 0 C) was rerun by hand with `SPICE_USERINIT_DIR=<out>/spice ngspice -b run.sp`, with the three copies given trim_n codes and each search centred on the expected trip at 80 uV a code. At the latch input (2026-12-23):

| trim_n | 0 | 1 | 2 | 3 | 4 | 7 | 8 | 15 | 16 | 31 | 32 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trip (mV) | 0.08 | -0.55 | -1.42 | -1.81 | -3.08 | -4.41 | -7.44 | -11.05 | -10.64 | -19.13 | -20.48 |

The first unit moved the trip by 0.63 mV. The carry from 7 to 8 moved it by 3.03 mV (4.8 such steps), the carry from 15 to 16 by -0.41 mV (the trip went back), and the carry from 31 to 32 by 1.35 mV (2.1 steps). A binary bank moves it by one step at every carry, and the search needs less than 1.5 steps.

**Cause.** A bit that is off floats its bottom plate in the evaluation, and the plate's capacitance Cp to anything that does not follow the node stays in series with the bit's units. Bit k then weighs (N Cu)^2 / (N Cu + Cp), N = 2^k, Cu = 2.2 fF, so only a Cp that grows with N keeps the bank binary. The extraction put a load of about the same size on every plate net, most of it in the bit tracks that ran from the driver slices to the array (about 33 um for bit 0), in the switches and risers inside the slices, and in the bit lines that ran under the plates of other bits. On the p side:

| Net | To p | To other plates | To vss | To vdd | To drivers | Fixed load | N x 2.2 fF |
|---|---|---|---|---|---|---|---|
| fp0 | 0.38 | 2.84 | 2.51 | 0.19 | 1.44 | 6.98 | 2.2 |
| fp1 | 0.52 | 5.84 | 1.57 | 0.15 | 2.20 | 9.76 | 4.4 |
| fp2 | 1.01 | 7.54 | 1.79 | 0.16 | 1.99 | 11.48 | 8.8 |
| fp3 | 2.39 | 19.99 | 6.11 | 0.25 | 1.72 | 28.06 | 17.6 |
| fp4 | 4.61 | 8.33 | 5.52 | 0.36 | 1.62 | 15.84 | 35.2 |
| fp5 | 8.76 | 21.67 | 9.01 | 0.71 | 1.82 | 33.21 | 70.4 |

The fixed load is every coupling of the net except that to its own node p, and the drivers are the on, pre, trim, trimb and clkb nets of all slices. The n side is the same within 0.01 fF. The line of bit 3 ran beside and under the plates of bit 5 in four columns, which gave 18.4 fF between fp3 and fp5 alone.

Couplings between plates do not all act alike. At the carry into bit k, the higher bits float in both codes and follow the node through their many units, so a coupling to them adds to the weight of bit k instead. A coupling to vss, vdd, a driver net, the dummy ring or a lower bit, which is grounded in one of the two codes, takes weight away. This is why the bit 3 block was moved off the ring and away from most of bit 5 in the fix below.

**Fix.** Each bit's switches now sit at the end of its line, under the array, and only their gate lines make the long run from the slices:
- A switch row between the vss rail of the slices and a new vdd rail 5.8 um above it holds XMS and XMR of every bit. Each NMOS and PMOS pair has its drain on the axis side and its gates on the far side, and the PMOS sits only as far above its NMOS as the gate bars allow, so the drains meet in a Metal2 line of about 1.8 um. Each PMOS has its own NWell, joined to the band under the vdd rail.
- The on and pre lines rise in Metal4 from the tracks of their slice straight to the switch gates. The slices are ordered 0, 1, 2, 4, 3, 5 from the axis, the order of the switches above them, so no two of these lines share a track.
- The bottom plates of a bit are joined in Metal5, up each column and across at the lowest row that two columns share, and one 0.2 um Metal4 line leaves each group at a unit of row 0 and drops 2.7 to 3.7 um to its switches. No line passes under a plate of another bit. Bit 4, whose block lies above bits 0 to 2, leaves at row 2 in the gap between columns 3 and 4, 9.3 um above its switches.
- The bits were regrouped so that every group but bit 4 reaches row 0: bit 0 in the corner slot of row 0 with the tap above it, bit 3 a 2 by 4 block in rows 0 to 3 of columns 5 and 6, and bit 5 around it in columns 4 to 7.
- The array was lowered over the switch row, so that the dummy row of the ring lies over the NMOS switches.

**After.** The same count on the extraction of the new layout (`make layout` and `signoff extract signoff/latch.toml segcal_latch`, 2026-12-23) gave:

| Net | To p | To other plates | To vss | To vdd | To drivers | Fixed load | N x 2.2 fF |
|---|---|---|---|---|---|---|---|
| fp0 | 0.85 | 0.22 | 0.76 | 0.22 | 0.12 | 1.32 | 2.2 |
| fp1 | 0.55 | 0.70 | 0.65 | 0.28 | 0.24 | 1.87 | 4.4 |
| fp2 | 1.06 | 1.11 | 0.85 | 0.39 | 0.26 | 2.62 | 8.8 |
| fp3 | 2.18 | 1.51 | 1.27 | 0.49 | 0.19 | 3.45 | 17.6 |
| fp4 | 4.34 | 1.44 | 3.27 | 0.52 | 0.29 | 5.51 | 35.2 |
| fp5 | 8.70 | 2.51 | 6.53 | 0.95 | 0.56 | 10.54 | 70.4 |

The bank check, run as before (2026-12-23), gave:

| trim_n | 0 | 1 | 2 | 3 | 4 | 7 | 8 | 15 | 16 | 31 | 32 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trip (mV) | 0.08 | -0.55 | -1.34 | -1.97 | -2.84 | -4.73 | -5.92 | -10.33 | -11.12 | -19.93 | -20.64 |

The carries, before and after, are given below in steps of step_n_mv of the latch bench at ss and 0 C, which is 0.68 mV on the new layout (`signoff run signoff/latch.toml -j 2`, 2026-12-23). For the old layout the first unit of the same check (0.63 mV) stands in for it.

| Carry | Before (mV) | Before (steps) | After (mV) | After (steps) |
|---|---|---|---|---|
| 1 to 2 | 0.87 | 1.38 | 0.79 | 1.16 |
| 3 to 4 | 1.27 | 2.02 | 0.87 | 1.28 |
| 7 to 8 | 3.03 | 4.81 | 1.19 | 1.75 |
| 15 to 16 | -0.41 | -0.65 | 0.79 | 1.16 |
| 31 to 32 | 1.35 | 2.14 | 0.71 | 1.04 |

Every carry now moves the trip forward, and all but the one into bit 3 stay under 1.5 steps. The full bank (code 63) moves the trip by 35.6 mV. A search step of 80 uV makes each difference uncertain by 0.16 mV.

Bit 3 is still too heavy against bits 0 to 2. Two intermediate layouts, run the same way on 2026-12-23, show the trade. With bit 3 as a single column next to the ring, the carries into bits 3, 4 and 5 took 0.71, 1.19 and 1.35 mV. With bit 3 as a single column between two columns of bit 5, they took 1.43, 0.55 and 0.63 mV. The carries into bits 3 and 4 add up to the weight of bit 4 less twice that of bits 0 to 2 (1.98 mV, 2.9 steps, on the new layout), so a placement of bit 3 alone can at best bring both just under 1.5 steps, with no margin. Bits 0 to 2 must lose less.

**Still open.** The load on the plates of bits 0 to 2 is still 1.3 to 2.6 fF, against 0.55 to 2.2 fF that would keep every bit within a quarter of its units. About 0.35 fF of bit 0's is its own plate, which faces the dummy ring on two sides, and the rest is the 3.7 um line to its switch, the Metal2 line between the drains and the vias on them. Getting it well under 1 fF means a switch pair under its own unit, with the gate lines kept out of the shadow of the plate. The channel configuration (`signoff run signoff/segcal.toml`) has not been run on this layout, so the effect on the residues of the calibration is not known yet. The note "Carries of the drawn trim banks exceeded one step" measures every carry of this layout at ss and ff and gives the redundant banks that replaced it.
