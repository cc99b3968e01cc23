# Calibration started before the front end had settled

**Seen.** In the first channel deck, start came at 37 ns, a few ns after rst_n. The search
took its sign decision while amp_out, sfp and sfn were still charging their load caps from
power-up. The sign decision read a false 1, the search loaded trim_p and ran the code to 48.

**Cause.** After the supply ramp (20 ns) the amplifier in reset has to charge its 1 pF
load and the feedback capacitor, and each follower its 0.4 pF load, from bias currents of
a few microamps. The channel takes about 70 ns to settle, and the decision compared nodes
that were still moving.

**Fix.** The bench holds start until 137 ns, about 110 ns after the supply is up, so the
search launches at the falling edge at 150 ns with every node settled. The sign decision
is taken at 155 ns and busy falls near 220 ns. The channel, trim and power decks use the
same timeline.

**Still open.** A chip-level power-up sequence must keep start back for the same time; the
specification leaves that to the chip, and the datasheet will state it.
