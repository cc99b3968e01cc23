# A 40 fC hit across the last decision of the first search, with vlo 3 mV below vref
# Without the hit the redundant bank ends on trim_p 7, bit 0 kept (trim bench at tt, vlo_shift=-3m,
# 2026-12-23). The pulse runs from 86 to 97 ns and flips the decision of 95 ns, so the first search
# ends on trim_p 6 and the second on trim_p 7. The two differ by one step, and the code of larger
# magnitude must be loaded.
bench = "trim"
corner = "tt"

[[run]]
name = "hit_on_last"
at = {vlo_shift = "-3m", qcal = "40f", tcal = "86n"}

[expect]
bank = "p"
code = 7
offset_limit_mv = 1.5
