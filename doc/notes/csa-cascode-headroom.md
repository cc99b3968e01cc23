# Charge amplifier: NMOS cascode headroom at the reset level

## What failed

The first folded cascode had 48.7 dB of open-loop gain at tt, below the 50 dB that the gain budget asks for at ss.

## Cause

The output sits at vref (0.35 V) in reset and at the start of every integration. With the folding nodes at 0.24 V the NMOS cascode XMC1 had 0.11 V across it against a saturation voltage of 0.12 V, so it worked in its linear region and its gm/gds was near 10. The NMOS half of the output resistance fell to about 0.86 MOhm.

## Fix

XRBN was cut from 40 to 32 kOhm, which puts the folding nodes near 0.19 V, and the cascodes became 12/1 um (XMBNC 8/1 um to keep the density). XMC1 now has about 0.16 V against 0.12 V, and the sinks XMS1 and XMS2 keep about 0.04 V above their own saturation voltage.

| Corner | Open-loop gain (loop_gain_reset_db) |
|---|---|
| tt, 27 C | 54.8 dB |
| ss, 1.08 V, 0 C | 55.1 dB |
| ff, 1.32 V, 85 C | 52.0 dB |
| ss, 1.08 V, 85 C | 50.4 dB |

The reset loop has a feedback factor of one at low frequency, so its loop gain at 1 kHz is the open-loop gain. The margin is thin when hot. A longer sink (L = 4 um) would raise the gain further at the cost of a lower folding pole, and was not tried.
