# Range, latency and power benches that measured the wrong thing

**Seen.** Three benches printed figures that did not come from the circuit state that their
rows name. The range bench took decisions from 105 ns, while the followers and the DAC were
still settling from power-up, and a channel whose ramp ended without a flag was given a trip
one step past the end of the ramp, a made-up value. The latency bench lost the measured
crossing time tc at its second pass, so the two worst-phase slots were not placed from tc.
The power bench read v(vdd_s), which it did not save, so its total could not be formed.

**Cause.** In the range bench the ramp started before the front end had settled (see the
note "Calibration started before the front end had settled"), and the fallback value hid a
channel that never tripped. In ngspice, `reset` leaves the first run's plot, and a vector
made there is not seen by the second run. The power bench's `.save` list left out the
supply node ahead of the 0.5 Ohm source resistance.

**Fix.** The range bench holds the ramp until 200 ns and decides from 205 ns. Each channel
is armed by its first low read and trips at its first high read after that. A channel that
is never armed or never trips stops the deck with an error, and no figure is printed. The
span grew to 60 mV each way. The latency bench keeps tc in a `set` variable across `reset`
and measures each slot on its own, so a slot that never flags leaves the worst unprinted.
The power bench saves v(vdd_s).
