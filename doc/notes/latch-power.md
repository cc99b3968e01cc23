# Latch power over the design's budget

**Seen.** The power bench at tt (1.2 V, 27 C, 100 MHz, logic idle after calibration; run
`signoff sim signoff/segcal.toml power --corner tt`, schematic) gave the latch 84.9 uW against
the design's budget of 60 uW for it. The channel total was 182.5 uW against the
specification's 250 uW: amplifier 65.1 uW, followers 20.4 uW, DAC under 0.01 uW, bench
references 12.1 uW.

**Cause.** Each internal node swings rail to rail every cycle. C0 grew from the 130 fF first
set for it to 177 fF (a 10.8 um square) so that the largest trim step stays under 0.9 mV at
the fast corner, and the pair's drains, the switch junctions and the wire add about 40 fF
more. With both nodes at about 0.22 pF, 2 C VDD^2 f alone is about 63 uW; the clock
buffer, the twelve bank NANDs and the output stages take the rest.

**Fix.** Nothing was changed to bring the latch under its 60 uW, which is the design's
budget, not a limit of the specification. The other parts of the channel together sit
27.5 uW under their budgets (amplifier 14.9 under 80 uW, followers 4.6 under 25 uW, DAC
5.0 under 5 uW, references 2.9 under 15 uW), more than the latch's 24.9 uW over, so the
total stays under the design's budget of 185 uW for the channel and keeps 27% margin to
the specification's 250 uW. Half of C0 could be saved only by a smaller I/gm, that is a
pair deeper in weak inversion, which slows the decision at ss; that trade is left for the
drawn latch.
