# A 40 fC hit across the last decision of the first search, with vlo 3.8 mV below vref
# The pulse runs from 86 to 97 ns. It clears bit 0 at the decision of 95 ns, so the first search
# ends on trim_p 4 and the second on trim_p 5, as without the hit. The two differ by one step,
# and the code of larger magnitude must be loaded.
# On the redundant bank the run without the hit ends on trim_p 8, whose bit 0 is clear, and both
# searches end on 8, so this case no longer reaches the one-step rule and its code 5 is that of the
# binary bank. It stays as a listed miss; trim_hit_on_last_odd.toml holds the rule on the new bank.
listed_miss = "trim_hit_on_last_case"
bench = "trim"
corner = "tt"

[[run]]
name = "hit_on_last"
at = {vlo_shift = "-3.8m", qcal = "40f", tcal = "86n"}

[expect]
bank = "p"
code = 5
offset_limit_mv = 1.5
