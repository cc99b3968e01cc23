# Follower pair: noise above its share

**Seen.** Each follower is a PMOS source follower in its own n-well, loaded by a 0.4 pF cap_cmim and fed by a PMOS source of about 7 uA. The output sits near 0.85 V at tt and 0.89 V at ss, so the source keeps about 0.19 V at ss and 1.08 V with inp at 0.35 V, and about 0.15 V with inn at 0.39 V. The pair adds about 0.09 fC at the latch input (85 C, 300 fF), against its share of 0.07 fC.

| Corner, 85 C, 300 fF | enc_fc (latch input) | enc_amp_out_fc | pair and DAC (by difference) |
|---|---|---|---|
| tt | 0.124 fC | 0.077 fC | 0.098 fC |
| ss (1.08 V) | 0.132 fC | 0.080 fC | 0.105 fC |
| ff (1.32 V) | 0.119 fC | 0.074 fC | 0.092 fC |

The DAC gives about 64 uV (0.026 fC) of this at code 0, mostly from its switch tree. The whole figure stays under the specification's 0.15 fC at every corner.

**Cause.** The share assumed kT/C on each 0.4 pF load. Each follower gives about 2.7 kT/C instead. The follower device sits in moderate inversion (VSG near 0.5 V, to keep the latch inputs near 0.85 V) and the current source has nearly the same gm, because the 0.12 V headroom at ss does not allow a larger overdrive. Both also show induced gate noise in the kit's PSP model.

**Fix.** None: the pair was left as it is, because the whole figure stays under the specification at every corner and each way of meeting the share costs something else. A follower three times wider (12/0.5 um) with a third of the current (about 2.5 uA) gave about 0.106 fC at the latch input at tt in a trial run, but moved outp down to 0.72 V at tt and 0.63 V at ff, below the level the latch was designed for. A load of about 0.7 pF would meet the share at the present level, at the cost of area and follower settling.
