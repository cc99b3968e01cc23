# Calibration held off, vlo moved 3 mV against vref
bench = "trim"
corner = "tt"

[[run]]
name = "reference"
at = {cal = "0", vlo_shift = "0"}

[[run]]
name = "moved"
at = {cal = "0", vlo_shift = "3m"}

[expect]
offset_shift_mv = 3.0
tolerance_mv = 0.1
