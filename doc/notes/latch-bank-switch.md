# Bank switch at the internal node lost range at the slow corner

**Seen.** The first latch put each bank bit on its node through a PMOS switch: the
unit's top plate on the switch, its bottom plate on vss, the PMOS gate pulled to vss when
the bit is on. On the latch alone (five copies fed slow differential
ramps, as the latch bench does now; C0 a 9.3 um square, input pair 20 um wide), the first
cut gave, at the latch input:

| corner | largest step | range trim_p | range trim_n |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.86 mV | 39.7 mV | 38.7 mV |
| ss, 1.08 V, 0 C | 0.56 mV | 26.7 mV | 25.8 mV |
| ss, 1.08 V, 85 C | 0.66 mV | 31.8 mV | 30.9 mV |
| ff, 1.32 V, 85 C | 1.05 mV | 48.3 mV | 47.4 mV |

The step missed 0.9 mV at the fast corner while the range at the slow, cold corner was
already short: 30 mV at amp_out needs about 26 mV at the latch input after the
follower's gain. Scaling C0 trades one against the other; no C0 met both.

**Cause.** The internal node falls from vdd during the evaluation. A PMOS switch with its
gate at vss loses its drive as the node falls, and at ss and 0 C, where |Vtp| is highest,
it is nearly off while the decision is still being made. The bank then counts for less
than its capacitance, and by a different fraction at each corner, so the spread between
the fast corner's step and the slow corner's range grew to 2.5 to 1.

**Fix.** The switch moved to the bottom plate. Each unit hangs from its node by its top
plate. When the bit is on, an NMOS grounds the bottom plate, and it sees a full vdd of
gate drive at a node that stays at vss, so the unit counts fully through the whole
integration at every corner. When the bit is off, a PMOS holds the bottom plate at vdd
through the precharge and lets it float during the evaluation, so the unit follows its
node and loads it only with the switch junctions. A NAND of the bit and the clock drives
that PMOS. No NMOS ever has to pass the vdd level of the node, which was the point of the
first latch's PMOS switch.

With the pair narrowed to 10 um and C0 a 10.3 um square, the latch bench
(`signoff sim signoff/segcal.toml latch`) gave a largest step of 0.80 mV at tt, 0.75 mV
at ss and 0.91 mV at ff, and ranges of 39.4, 35.4 and 43.3 mV. C0 was then raised to a
10.8 um square (177 fF) for margin on the step. The same bench then gave a largest step
of 0.68 mV at ss and 0.83 mV at ff, and ranges of 33.4 mV at ss and 40.3 mV at ff, each
way, at the latch input. The range referred to amp_out is the range bench's figure.
