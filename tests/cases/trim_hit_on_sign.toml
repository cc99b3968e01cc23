# A 40 fC hit across the first sign decision of calibration, with vlo 3 mV below vref
# The pulse runs from 26 to 37 ns. At the sign decision (35 ns) the pulse has pulled the latch input
# 4 mV down, past the offset, so the first search takes trim_n and ends on code 0. A single search
# would load that and keep the 3 mV offset; the repeated search must load trim_p, as without the hit.
# Without the hit the redundant bank ends on trim_p 7 (trim bench at tt, vlo_shift=-3m, 2026-12-23);
# with it the searches end on trim_n 0, trim_p 7 and trim_p 7.
bench = "trim"
corner = "tt"

[[run]]
name = "hit_on_sign"
at = {vlo_shift = "-3m", qcal = "40f", tcal = "26n"}

[expect]
bank = "p"
code = 7
offset_limit_mv = 1.5
