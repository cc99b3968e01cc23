# Calibration with vlo 6 mV below vref: the sign decision flags, so trim_p carries the code
bench = "trim"
corner = "tt"

[[run]]
name = "below"
at = {vlo_shift = "-6m"}

[expect]
bank = "p"
offset_limit_mv = 1.5
