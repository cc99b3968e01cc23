# Calibration with vlo 3 mV above vref: the sign decision does not flag, so trim_n carries the code
bench = "trim"
corner = "tt"
listed_miss = "trim_vlo_above_case"

[[run]]
name = "above"
at = {vlo_shift = "3m"}

[expect]
bank = "n"
offset_limit_mv = 1.5
