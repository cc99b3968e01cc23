# A 4 fC hit on the sign decision of calibration, then the usual quiet cycles and 4 fC hit, at 200 fF
# The single search can put the bank on the wrong side here. The repeated search is meant to pass it.
bench = "channel"
corner = "tt"
listed_miss = "repeated_search"

[[run]]
name = "hit_on_sign"
at = {qcal = "4f", tcal = "146n", cdet = "200f", vlo_shift = "0"}

[expect]
hit_4fc = 10
false_flags = 0
