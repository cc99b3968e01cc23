# A 4 fC hit on the last decision of the first search, then 20 quiet cycles and the 4 fC hit, at 200 fF
# The pulse runs from 200 to 211 ns, across the last decision at the rising edge of 205 ns.
bench = "channel"
corner = "tt"

[[run]]
name = "hit_on_last"
at = {qcal = "4f", tcal = "200n", cdet = "200f", vlo_shift = "0", quiet = "20"}

[expect]
hit_4fc = 10
false_flags = 0
