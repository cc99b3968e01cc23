# A 4 fC hit on the last decision of calibration, then the usual quiet cycles and 4 fC hit, at 200 fF
# With a single search the hit can clear the least significant bit and leave up to two steps of offset.
bench = "channel"
corner = "tt"
listed_miss = "repeated_search"

[[run]]
name = "hit_on_last"
at = {qcal = "4f", tcal = "206n", cdet = "200f", vlo_shift = "0"}

[expect]
hit_4fc = 10
false_flags = 0
