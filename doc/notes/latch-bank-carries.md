# Carries of the drawn trim banks exceeded one step

**Seen.** On the drawn latch of 2026-12-23, whose bank switches sit under the array (see the note on the binary weights of the drawn banks), every carry of both banks was measured at the latch input with the carry bench, `benches/carry.sp`. The commands were `signoff sim signoff/latch.toml carry --corner ss --at temp=0 --samples 0 --out DIR`, and the same with `--corner ff --at temp=0,85 -j 2` and `--corner ss --at temp=85`, each run from a copy of that layout. A carry is the trip at code 2^k less the trip at code 2^k - 1, in unit steps of its bank (the trip at code 1 less the trip at code 0).

| Corner | Unit step p, n (mV) | 1 to 2 | 3 to 4 | 7 to 8 | 15 to 16 | 31 to 32 |
|---|---|---|---|---|---|---|
| ss, 0 C | 0.68, 0.68 | 1.03, 1.03 | 1.38, 1.38 | 1.76, 1.74 | 1.26, 1.24 | 1.09, 1.09 |
| ss, 85 C | 0.70, 0.70 | 1.06, 1.09 | 1.40, 1.37 | 1.80, 1.80 | 1.29, 1.23 | 1.09, 1.09 |
| ff, 0 C | 0.78, 0.78 | 1.05, 1.10 | 1.46, 1.46 | 1.92, 1.87 | 1.23, 1.21 | 0.79, 0.82 |
| ff, 85 C | 0.80, 0.80 | 1.05, 1.10 | 1.45, 1.45 | 1.95, 1.93 | 1.23, 1.28 | 0.80, 0.85 |

Each cell gives the p bank, then the n bank. The carry into bit 3 reached 1.95 steps, and the fast corner was worse than the slow one. The search keeps a bit while the decision after it still equals the sign, so its residue can reach the largest carry.

**Cause.** The weight of a bit rests on the load of its floating bottom plate to nets that do not follow the node. A bit of N units with a fixed load Cf weighs about (N Cu)^2 / (N Cu + Cf), so a unit of bit k counts for less the more fixed load each of its units carries. The extraction of that layout (`signoff extract signoff/latch.toml segcal_latch`) gives these loads on the p side, in fF, with the switch junctions on each plate net from the same netlist. The n side is the same within 0.01 fF.

| Net | To p | To other plates | To vss | To vdd | To drivers | Fixed load | Fixed load a unit | Switch junction area (um2) |
|---|---|---|---|---|---|---|---|---|
| fp0 | 0.85 | 0.22 | 0.76 | 0.22 | 0.12 | 1.32 | 1.32 | 0.20 |
| fp1 | 0.55 | 0.70 | 0.65 | 0.28 | 0.24 | 1.87 | 0.94 | 0.20 |
| fp2 | 1.06 | 1.11 | 0.85 | 0.39 | 0.26 | 2.62 | 0.66 | 0.41 |
| fp3 | 2.18 | 1.51 | 1.27 | 0.49 | 0.19 | 3.45 | 0.43 | 0.82 |
| fp4 | 4.34 | 1.44 | 3.27 | 0.52 | 0.29 | 5.51 | 0.34 | 0.91 |
| fp5 | 8.70 | 2.51 | 6.53 | 0.95 | 0.56 | 10.54 | 0.33 | 1.82 |

Bits 0 and 1 carry the most load a unit, so the unit step, which is bit 0, is light against the upper bits. From the carries at ss and 0 C, a unit of bits 2 to 5 weighs 1.10 to 1.15 times the unit of bit 0, and at ff and 0 C 1.14 to 1.32 times. Every carry then exceeds one step by the sum of those excesses below it, which is largest at the carry into bit 3, whose block sits inside bit 5 and gains weight from it while bit 5 floats. A binary bank would need the units of bit 5 to weigh the same as those below within about 1%, which no shared switch and line can give, and the ratio moves between corners.

**Fix.** The banks are now redundant, with bits of 1, 2, 4, 7, 14 and 28 units, and the plates of bits 2 and 3 carry more load:
- Bit 3 lost the top unit of column 6, bit 4 row 5 of columns 0 and 1, and bit 5 row 9 of columns 4 to 7. The slots stay empty, and the TopMetal1 straps no longer run over them.
- The switches of bits 2 and 3 (XMSP2, XMRP2, XMSP3, XMRP3 and their mirrors) are two fingers of 0.8 um. At bit 2 this adds 0.30 fF of wiring and a second drain junction to the plate, which brought the carry into bit 2 from 1.38 to 0.97 steps at ss and 0 C. With bit 3's switch unchanged, the carry into bit 3 was still 1.26 steps at ff and 0 C.
- C0 and the switches of the other bits are unchanged.

Each carry is now about one step less the units that a bit lacks, and a unit of an upper bit may weigh up to about 1.3 units of bit 0 before a carry exceeds 1.25 steps. The extraction of the new layout gives, on the p side:

| Net | To p | To other plates | To vss | To vdd | To drivers | Fixed load | Fixed load a unit | Switch junction area (um2) |
|---|---|---|---|---|---|---|---|---|
| fp0 | 0.85 | 0.22 | 0.76 | 0.22 | 0.12 | 1.32 | 1.32 | 0.20 |
| fp1 | 0.55 | 0.70 | 0.66 | 0.28 | 0.24 | 1.87 | 0.94 | 0.20 |
| fp2 | 1.06 | 1.11 | 0.94 | 0.51 | 0.37 | 2.92 | 0.73 | 0.61 |
| fp3 | 1.95 | 1.29 | 1.26 | 0.51 | 0.32 | 3.39 | 0.48 | 0.61 |
| fp4 | 3.81 | 1.43 | 2.94 | 0.52 | 0.30 | 5.19 | 0.37 | 0.91 |
| fp5 | 7.67 | 2.30 | 5.61 | 0.97 | 0.56 | 9.43 | 0.34 | 1.82 |

The carries from `signoff run signoff/latch.toml -j 2` on the new layout:

| Corner | Unit step p, n (mV) | 1 to 2 | 3 to 4 | 7 to 8 | 15 to 16 | 31 to 32 |
|---|---|---|---|---|---|---|
| ss, 0 C | 0.68, 0.68 | 1.03, 1.06 | 0.94, 0.97 | 0.88, 0.85 | 0.82, 0.82 | 0.76, 0.79 |
| ss, 85 C | 0.70, 0.70 | 1.06, 1.09 | 0.97, 0.94 | 0.86, 0.91 | 0.89, 0.86 | 0.80, 0.80 |
| ff, 0 C | 0.76, 0.80 | 1.11, 1.05 | 0.95, 0.88 | 0.97, 0.98 | 0.92, 0.90 | 0.68, 0.65 |
| ff, 85 C | 0.80, 0.80 | 1.05, 1.10 | 0.90, 0.93 | 1.00, 0.95 | 0.93, 0.95 | 0.63, 0.63 |

The largest, 1.11 steps, is the carry into bit 1 at ff and 0 C, which the redundancy does not reach. The same run gave a trim step of 0.68 to 0.80 mV and an empty trip of 0.04 to 0.08 mV, as before, and a latch power of 92 uW (ss) to 130 uW (ff) and a decision time of 3.8 ns at ss and 85 C, also unchanged. The trim range at amp_out fell with the seven units, to 32.3 mV at ss and 0 C and 33.25 mV at ss and 85 C (`signoff sim signoff/segcal.toml range --corner ss --at temp=0 --samples 0 --out DIR`, and `temp=85`), from 36.1 and 37.3 mV.

**Carry bench.** Two latch copies are fed from the same source as in the latch bench (10 kOhm and 0.4 pF a side). One search block in Icarus (`benches/carry_cosim.sv`, 31 output lines) sets the same code on the p bank of one copy and the n bank of the other, and finds the trips of codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31 and 32 one after the other, 6 bits at 20 uV each. Each search is centred on the trip that the ones before it predict, and is repeated one span further out when it clips, which the first fast runs on the old layout needed once at code 8. A carry is therefore read to within about 0.1 step. One run took 224 to 247 CPU s (`/usr/bin/time` of `signoff sim`, ss at 85 C alone, and ss and ff at 0 C together), and the row runs it at ss and ff, 0 and 85 C. The whole `signoff run signoff/latch.toml -j 2` took 1,340 CPU s.
