# Calibration with vlo 6 mV above vref: the sign decision does not flag, so trim_n carries the code
# The chain's own offset at tt is about -2.5 mV (trim bench with cal=0 and vlo_shift=5m, 2026-12-24),
# so 6 mV leaves about 3.5 mV for the search, and it ended on trim_n 4 there.
bench = "trim"
corner = "tt"

[[run]]
name = "above_far"
at = {vlo_shift = "6m"}

[expect]
bank = "n"
offset_limit_mv = 1.5
