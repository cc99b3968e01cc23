# Charge amplifier: noise above the input pair

**Seen.** The first cut gave 0.127 fC at amp_out (85 C, 300 fF, 100 kHz to 1 GHz), against the amplifier's share of 0.09 fC.

**Cause.** Three things added to the input pair:

- The 10 kOhm source resistance on vref in the first noise deck. Its noise reaches amp_out with the noise gain of about two and gave 142 uV of the 314 uV.
- The bias chain (XMB0, XMB1, XMP0, XMTAIL). Its noise is common-mode and should cancel in the PMOS mirror, but XMP7 and XMP8 were 12/2 um and put the mirror pole near 24 MHz, inside the loop bandwidth, so the cancellation failed there.
- A 0.6 pF load, which left a noise bandwidth of about 30 MHz.

**Fix.** The benches now drive vref through 1 kOhm, as the other benches of the channel do. XMP7 and XMP8 became 4/1 um, which moves the mirror pole near 100 MHz and halved the share of XMP0. The load XCL became 1 pF. The loop still settles well within the 40 ns that the gain figure allows.

| Corner, 85 C, 300 fF | enc_amp_out_fc |
|---|---|
| tt | 0.077 fC |
| ss (1.08 V) | 0.080 fC |
| ff (1.32 V) | 0.074 fC |

The input pair itself is now the largest share (about 80 uV of each device at amp_out), then the sinks XMS1 and XMS2 (about 55 uV each).

**After.** XCL later became 0.5 pF and XMP7 and XMP8 2/0.5 um, to make the hit faster (see the note "Charge amplifier: most of the hit latency"). At ss, 300 fF, 85 C the noise is then 0.110 fC at amp_out and 0.139 fC at the latch input (`signoff sim signoff/segcal.toml noise --corner ss --at temp=85 --at cdet=300f --samples 0`), because the followers' 0.4 pF filter most of the amplifier's wider band.

The output branch was later widened to 15 uA for large hits, and the note "Charge amplifier: large hits" gives the figures of the cell as it now stands.
