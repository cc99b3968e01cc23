# A 40 fC hit across the last decision of the first search, with vlo 3.8 mV below vref
# The pulse runs from 86 to 97 ns. It clears bit 0 at the decision of 95 ns, so the first search
# ends on trim_p 4 and the second on trim_p 5, as without the hit. The two differ by one step,
# and the code of larger magnitude must be loaded.
bench = "trim"
corner = "tt"

[[run]]
name = "hit_on_last"
at = {vlo_shift = "-3.8m", qcal = "40f", tcal = "86n"}

[expect]
bank = "p"
code = 5
offset_limit_mv = 1.5
