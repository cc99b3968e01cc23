# A 4 fC hit on the sign decision of calibration, then 20 quiet cycles and the 4 fC hit, at 200 fF
# The pulse runs from 140 to 151 ns, across the sign decision at the rising edge of 145 ns.
bench = "channel"
corner = "tt"

[[run]]
name = "hit_on_sign"
at = {qcal = "4f", tcal = "140n", cdet = "200f", vlo_shift = "0", quiet = "20"}

[expect]
hit_4fc = 10
false_flags = 0
