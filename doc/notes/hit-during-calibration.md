# A 4 fC hit during calibration did not disturb it

**Seen.** A 4 fC hit during calibration was estimated to lift amp_out by about 4.9 mV through the reset switch at the slow corner, enough to put the bank on the wrong side at the sign decision. The channel cases `channel_hit_on_sign` and `channel_hit_on_last` place such a hit on the first sign decision and on the last decision of the first search. On the transistors both passed with the repeated search and also with the single search, run by hand on 2026-12-23 at tt, so they did not test the repeated search at all. With their run folders rerun and amp_out saved, the 4 fC pulse moved amp_out down during the pulse and up after it, by -0.76 and +0.6 mV at tt and -0.46 and +1.73 mV at ss. That is less than one trim step at tt, and no decision changed.

**Cause.** In reset the amplifier is a unity-gain buffer, and its loop takes the pulse current through the reset switch. What reaches amp_out is the loop's short transient, not the drop of the pulse current across a resistive switch that the estimate assumed.

**Fix.** The two channel cases stay as they are, and two calibration cases on the trim deck now test the repeated search with the 40 fC hit that the estimate also covered. The trim deck takes `qcal` and `tcal` for this. Each case puts vlo below vref so that calibration must trim, and expects the bank, the code of the undisturbed run and the offset within 1.5 mV. The same run folders were rerun by hand with the single-search logic of the first landing compiled in its place, at tt on 2026-12-23:

| Case | Pulse | Latch input at the decision | Single search | Repeated search |
|---|---|---|---|---|
| `trim_hit_on_sign`, vlo 3 mV below | 26 to 37 ns, across the sign decision at 35 ns | +3.37 mV moved to -0.69 mV | trim_n 0, offset -3.35 mV | trim_p 4, offset -0.1 mV, as without the hit |
| `trim_hit_on_last`, vlo 3.8 mV below | 86 to 97 ns, across the last decision at 95 ns | +4.11 mV moved to +0.07 mV, read as no hit | trim_p 4, offset -0.9 mV | trim_p 5, offset -0.15 mV, as without the hit |

In the first case the first search ends on trim_n 0 and the next two agree on trim_p 4. In the second the first search ends one step short, on trim_p 4, the second ends on trim_p 5, and the larger of the two is loaded. The single search fails the first case on its bank and offset, and the second on its code.

**After the redundant bank.** With bits of 1, 2, 4, 7, 14 and 28 units and the gain-boosted amplifier, the trim bench at tt without the hit ends on trim_p 7 at vlo 3 mV below vref and on trim_p 8 at 3.8 mV below (2026-12-23). The case on the sign decision still disturbs the first search (trim_n, code 0), and the second and third searches end on trim_p 7, which is loaded, so its expected code became 7. The case on the last decision at 3.8 mV now ends both searches on 8, because bit 0 of the undisturbed code is clear and the hit only confirms it, so it no longer reaches the one-step rule and stays as a listed miss. A new case at 3 mV below vref, with the same pulse at 86 ns, ends the first search on 6 and the second on 7 and loads 7; the searches were read from the trim lines of a rerun with them written out.
