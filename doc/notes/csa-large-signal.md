# Charge amplifier: large hits

**Seen.** After a 120 fC pulse at ss, 85 C, 300 fF, amp_out overshot by 18% and was still 3.9 mV above its final value 50 ns after the pulse ended, where the charge ADC needs it within 39 uV (0.1 LSB). The booster's output vgc fell from 0.50 V to 0.08 V during the pulse. At ff, 0 C, 100 fF the overshoot was 10% and the error 50 ns after the pulse 496 uV, with vgc at ground. The linearity row read 2.98% at ss, 85 C, 300 fF. The open-loop gain at the reset level was 66.8 dB at ss, 85 C, and 64.6 dB with amp_out at 0.62 V, the level of a 120 fC hit at that corner.

**Cause.** At ss and 85 C the sinks XMS1 and XMS2 carried 18.4 uA each and the tail 25.8 uA, so the output branch had 5.7 uA. A 120 fC pulse asks about 12 uA through Cf, and the input pair then steered its whole tail into fold1. Because the current of XMC1 is the sink's current less the pair's, it fell to zero. fold1 rose out of the booster's range, XMG4 pulled vgc to ground, and amp_out ran on until the booster had recharged XCG. XMS1 also worked at the edge of saturation (Vds 0.177 V against a saturation voltage of 0.182 V), which cost gain at every output level.

**Fix.** The sinks now carry more current than the whole tail, so the pair can never take all of the sink's current from XMC1, and the output branch carries about 15 uA. The changes are listed below.

| Device | Before | Now | Why |
|---|---|---|---|
| XMS1, XMS2 | 16/2 um, four units | 24/2 um, six units | 28 uA, above the tail of 25.8 uA at ss, 85 C |
| XMC1, XMC2 | 6/0.5 um | 16/0.5 um, two fingers | same current density at 15 uA |
| XMP9, XMP10 | 6/0.5 um | 32/0.5 um, four fingers | lower saturation voltage, so that XMP10 stays saturated at 0.62 V |
| XMP7, XMP8 | 2/0.5 um | 10/0.5 um | 60 mV above saturation at ss, 85 C with amp_out at 0.62 V |
| XRBN | 32 kOhm | 36 kOhm | fold1 near 0.20 V, so that XMS1 has 17 mV of headroom |
| XRBP | 40 kOhm | 36 kOhm | moves 20 mV from XMP8 to XMP10 at the top of the range |

A bound on the pair or a clamp on vgc alone was not used, because either leaves the 5.7 uA of the old output branch, and the gain at the top of the range fell below 60 dB when only the sinks were widened (57.6 dB with the PMOS devices widened only in proportion to their current, `signoff sim signoff/segcal.toml loop --corner ss --at temp=85 --at cdet=300f --samples 0`).

**After.** The bench settle releases the reset at 20 ns and draws a 10 ns pulse from the pad that ends at 61 ns. It compares amp_out 50 ns after the pulse with its value 400 ns later and subtracts the same difference from a run without a pulse, which removes the drift of the reset switch's leakage. A third case stands in for the charge ADC. 512 cap_cmim units of 1.15 um (about 1.1 pF) have their top plates on vcm (0.85 V through 50 Ohm) and their bottom plates at vlo, and 20 ns after the pulse the bottom plates leave vlo and meet amp_out through a transmission gate of kit devices (4/0.13 and 8/0.13 um). amp_out is then read 150 ns after the connection against its value 400 ns later, less the drift of the same connection without a pulse. The rows hold at ss, 85 C, 300 fF and at ff, 0 C, 100 fF. A run costs 24 CPU s at ss and 23 CPU s at ff. A reltol of 1e-3 saved only 4% and a print step of 0.2 ns in place of 1 ns moved no figure by more than 2 uV, so the deck keeps the configuration's reltol and a 1 ns step.

The figures below are from `signoff sim signoff/segcal.toml settle --corner C --at temp=T --at cdet=D --samples 0` (2026-12-23). The 150 fC rows are reruns of the same run folders with qin set to 150f and the current of XMC1 saved.

| Case | Before | Now | XMC1 lowest | vgc lowest |
|---|---|---|---|---|
| 120 fC, ss, 85 C, 300 fF (settle_uv) | 3879 uV | 2.8 uV | 4.9 uA | 0.486 V |
| 4 fC, ss, 85 C, 300 fF (settle_4fc_uv) | 0.1 uV | 0.5 uV | | |
| Array after 120 fC, ss, 85 C, 300 fF (settle_array_uv) | 11.4 uV | 27.0 uV | | 0.483 V |
| 120 fC, ff, 0 C, 100 fF | 496 uV | 3.6 uV | 0.55 uA | 0.388 V |
| 4 fC, ff, 0 C, 100 fF | 0.1 uV | 0.1 uV | | |
| Array after 120 fC, ff, 0 C, 100 fF | 0.0 uV | 0.0 uV | | 0.369 V |
| 150 fC, ss, 85 C, 300 fF | not run | 1.6 uV, array 26 uV | 3.4 uA | 0.476 V |
| 150 fC, ff, 0 C, 100 fF | not run | 14.4 uV, array 0.1 uV | 0.016 uA | 0.317 V |

The overshoot after 120 fC is now 0.002% at ss and 0.6% at ff. When the array connects, amp_out falls to 0.48 V and returns as a single exponential with a time constant of about 17 ns at ss, 85 C, 300 fF, set by the loop with 1.6 pF on amp_out. The dip and the slewing after it last about 10 ns, so the array case is limited by the loop's bandwidth and not by the output current.

With these sizes the tail followed the supply and the sinks did not. At ff, 0 C and 1.32 V, XMB1 carried 6.0 uA against the 5.0 uA of XMB0, because its drain sat 0.5 V higher, and the tail reached 30.1 uA against 28.2 uA in each sink. A 150 fC pulse there still turned XMC1 off for about 1 ns at the end of the pulse, while the booster kept at least 1.0 uA in each branch and amp_out settled in time. A cascode on XMB1 with its gate on vbnc was tried and dropped. With 32/0.5 um it held XMB1 between 4.7 and 5.0 uA, but the tail still ranged from 0.84 to 0.90 of the sink current over the corners through the drain voltage of XMTAIL, the tail fell to 23.7 uA at ss and 85 C, where the noise row has no room for less gm, and the lower current in XMP1 took the folding nodes down to 0.15 V at ff. The sinks now take their bias from the PMOS reference, as the section "Sink bias" below describes.

The other rows of the amplifier after the resize, and before the change of the sink bias, from `signoff sim signoff/segcal.toml BENCH --corner C --at temp=T --at cdet=D --samples 0` (2026-12-23). The figures before are from the same commands on the cell before this change, on the same machine, except the gain rows, which are from the note "Charge amplifier: NMOS cascode headroom at the reset level".

| Row | Point | Now | Before |
|---|---|---|---|
| open_loop_gain | ss, 85 C | 65.1 dB | 66.8 dB |
| open_loop_gain_high | ss, 85 C, amp_out 0.624 V | 62.8 dB | 64.6 dB |
| phase_margin and phase_margin_reset, 18 points (67.6 to 72.7 deg) | ff, 0 C, 100 fF | 67.6 deg | 63.1 deg |
| noise | ss, 85 C, 300 fF | 0.147 fC | 0.138 fC |
| noise | tt and ff, 85 C, 300 fF | 0.139 and 0.133 fC | 0.131 and 0.125 fC |
| gain | 12 points | 2.2562 to 2.7562 mV/fC | 2.2571 to 2.7565 mV/fC |
| gain_wired | 12 points | 2.2285 to 2.7225 mV/fC | 2.2294 to 2.7227 mV/fC |
| latency | ss, 85 C, 300 fF, the worst of 12 points (16.54 to 20.86 ns) | 20.86 ns | 21.63 ns |
| latency_trimmed | ss, 85 C, 300 fF, vlo_shift 17m | 22.14 ns, trim_n code 22 | 22.53 ns, trim_n code 23 |
| latency_trimmed | ss, 0 C, 300 fF, vlo_shift 17m | 20.70 ns, trim_n code 24 | not run |
| power | tt | 234.3 uW, amplifier 93.7 uW | 211.0 uW, amplifier 70.4 uW |
| inl (stretch) | 12 points of the lock | at most 0.005% | 2.98% at ss, 85 C, 300 fF |

The open-loop gain at both levels after the resize, with the other corners and temperatures (the loop bench, 300 fF):

| Corner | Temperature | open_loop_gain_db | open_loop_gain_high_db | Level |
|---|---|---|---|---|
| tt | 0 C | 70.3 dB | 69.2 dB | 0.651 V |
| tt | 85 C | 66.7 dB | 66.9 dB | 0.652 V |
| ss | 0 C | 68.4 dB | 65.5 dB | 0.623 V |
| ss | 85 C | 65.1 dB | 62.8 dB | 0.624 V |
| ff | 0 C | 71.5 dB | 71.6 dB | 0.684 V |
| ff | 85 C | 67.6 dB | 69.0 dB | 0.685 V |

The second point holds amp_out at the level that 120 fC gives on the corner's own Cf. The loop deck reads the capacitance of XCF from the run, steps Vloop by that level, and lets the reset switch hold pad and amp_out there while the gate of XMIN1 stays at the reset level. The noise row has 2% of margin left at ss, 85 C. The sinks are now the largest share after the input pair, so a further rise in their current must come with a check of that row.

## Sink bias

The sinks XMS1 and XMS2 now take their gate from vbn, a diode XMBN (2.5/2 um) fed by XMBS, half a PMOS unit (2/1 um) on vbp. The tail and the sinks both mirror the PMOS reference, so a change of XMB1's current moves them together, and the ratio of sink to tail current is set by device sizes. The branch draws 2.8 uA at tt.

The ratio of the current in each sink to the tail current, from a DC operating point of the cell alone in reset (5 uA into ibias, vref at 0.35 V, rst at vdd, 300 fF on in, the kit's corner libraries for MOS, resistor and capacitor), 2026-12-24:

| Corner | vdd | Temperature | Tail | Sink before | Ratio before | Sink now | Ratio now |
|---|---|---|---|---|---|---|---|
| ss | 1.08 V | 85 C | 25.8 uA | 28.0 uA | 1.085 | 27.7 uA | 1.071 |
| ss | 1.08 V | 0 C | 25.1 uA | 27.2 uA | 1.086 | 27.3 uA | 1.089 |
| ss | 1.32 V | 85 C | 28.2 uA | 28.3 uA | 1.002 | 30.0 uA | 1.062 |
| tt | 1.2 V | 27 C | 27.8 uA | 28.0 uA | 1.007 | 29.9 uA | 1.073 |
| tt | 1.2 V | 85 C | 28.1 uA | 28.5 uA | 1.014 | 29.9 uA | 1.064 |
| ff | 1.08 V | 0 C | 27.4 uA | 28.0 uA | 1.021 | 29.8 uA | 1.086 |
| ff | 1.32 V | 0 C | 30.1 uA | 28.2 uA | 0.938 | 32.4 uA | 1.077 |
| ff | 1.32 V | 85 C | 30.0 uA | 28.8 uA | 0.960 | 32.0 uA | 1.065 |

The figures after a 150 fC pulse are from reruns of the settle run folders with qin set to 150f and the currents of XMC1, XMS1, XMTAIL, XMG2 and XMG4 saved (2026-12-24):

| Figure | ff, 0 C, 100 fF, before | ff, 0 C, 100 fF, now | ss, 85 C, 300 fF, before | ss, 85 C, 300 fF, now |
|---|---|---|---|---|
| XMC1 lowest, end of the pulse | 0.016 uA | 2.69 uA | 3.38 uA | 3.14 uA |
| XMC1 lowest, array connected | 0.038 uA | 0.97 uA | at least 3.38 uA | 5.27 uA |
| Booster branches lowest | 1.0 uA | 2.0 uA | | |
| vgc lowest | 0.317 V | 0.422 V | 0.476 V | 0.473 V |
| settle_uv | 14.5 uV | 4.0 uV | 1.8 uV | 5.3 uV |
| settle_array_uv | 0.1 uV | 0.1 uV | 25.9 uV | 25.2 uV |

At ff the folding node fold1 now rises to 0.23 V during the pulse, where it reached 0.29 V before, and vbn moves by less than 1 mV. When the array connects 20 ns after the pulse, the dip of amp_out pulls the gate of XMIN1 down through Cf, and XMC1 falls to 0.97 uA for about 1 ns at ff. This is now the lowest current of XMC1 in these cases. At ff, 85 C, 100 fF the same pulse leaves XMC1 2.91 uA at the end of the pulse and 1.96 uA when the array connects, with settle_uv at 6.9 uV.

A filter on vbn (a series rppd of 0.5/100 um, about 52 kOhm, and a cap_cmim of 10/10 um) was tried first and dropped. The noise run folder at ss, 85 C, 300 fF, rerun with each cell, read 0.146816 fC with the filter and 0.146814 fC without it, because the noise of the line reaches both sinks alike and cancels in the mirror of XMP7 and XMP8. The filter, however, slowed power-up, because vbn had to charge the sinks' gates through 52 kOhm from 2.8 uA. At ss, 85 C, vbn was still 45 mV below its final level at 137 ns, where the channel decks start calibration, and amp_out was at 0.08 V. Without the filter, amp_out is 4.3 mV above its final value at 137 ns and 0.25 mV at 155 ns at ss, 85 C and 1.08 V, against 0.06 mV at 137 ns for the cell before. These start-up figures are from the cell alone with vdd, ibias and vref ramped from zero over 20 ns and 1 pF on out. The channel deck, which starts from power-up, still calibrates to trim_n code 24 at ss with vlo_shift 17m, flags 10 of 10 hits of 4 fC and no quiet cycle, at 100 and 300 fF (`signoff sim signoff/segcal.toml channel --corner ss --at vlo_shift=17m --samples 0`, 2026-12-24, 471 CPU s for its three runs).

The rows of the amplifier with the cell as it now stands, from `signoff sim signoff/segcal.toml BENCH --corner C --at temp=T --at cdet=D --samples 0` (2026-12-24). The figures before are from the tables above, except the settle rows, which are from the same commands on the cell before this change (2026-12-24).

| Row | Point | Now | Before |
|---|---|---|---|
| settle_uv, settle_4fc_uv, settle_array_uv | ss, 85 C, 300 fF | 7.9, 0.5 and 26.4 uV | 2.6, 0.4 and 26.9 uV |
| settle_uv, settle_4fc_uv, settle_array_uv | ff, 0 C, 100 fF | 2.0, 0.0 and 0.1 uV | 3.8, 0.1 and 0.0 uV |
| open_loop_gain | ss, 85 C | 65.3 dB | 65.1 dB |
| open_loop_gain_high | ss, 85 C, amp_out 0.624 V | 63.1 dB | 62.8 dB |
| phase_margin, 18 points (69.3 to 73.2 deg) | ss, 0 C, 300 fF | 69.3 deg | 67.6 deg at ff, 0 C, 100 fF |
| phase_margin_reset, 9 points (69.3 to 73.2 deg) | ss, 300 fF | 69.3 deg | 67.6 deg at ff, 100 fF |
| noise | ss, tt and ff, 85 C, 300 fF | 0.1468, 0.1402 and 0.1351 fC | 0.147, 0.139 and 0.133 fC |
| gain | 12 points | 2.2563 to 2.7560 mV/fC | 2.2562 to 2.7562 mV/fC |
| gain_wired | 12 points | 2.2286 to 2.7222 mV/fC | 2.2285 to 2.7225 mV/fC |
| latency | ss, 85 C, 300 fF | 20.86 ns | 20.86 ns |
| latency_trimmed | ss, 85 C, 300 fF, vlo_shift 17m | 22.14 ns, trim_n code 22 | 22.14 ns, trim_n code 22 |
| latency_trimmed | ss, 0 C, 300 fF, vlo_shift 17m | 20.70 ns, trim_n code 24 | 20.70 ns, trim_n code 24 |
| power | tt | 241.5 uW, amplifier 101.6 uW | 234.3 uW, amplifier 93.7 uW |
| inl | ss, 85 C, 300 fF | 0.0049% | at most 0.005% |

The open-loop gain at both levels (the loop bench, 300 fF):

| Corner | Temperature | open_loop_gain_db | open_loop_gain_high_db |
|---|---|---|---|
| tt | 0 C | 69.1 dB | 67.7 dB |
| tt | 85 C | 65.8 dB | 65.8 dB |
| ss | 0 C | 68.4 dB | 65.5 dB |
| ss | 85 C | 65.3 dB | 63.1 dB |
| ff | 0 C | 69.5 dB | 68.8 dB |
| ff | 85 C | 65.7 dB | 66.7 dB |

The loop deck still reads XCF and loop_gate under xcsa, their path before the front end held the amplifier, so `signoff sim signoff/segcal.toml loop --samples 0` gives no value for any of its rows. The loop figures above are from its 33 run folders rerun with `ngspice -b run.sp` after both paths were set under xfront.xcsa. The gain at ff fell by about 2 dB because the output branch now carries 17.8 uA at ff, 0 C, where it carried 13.7 uA.

The settling error after 120 fC at ss, 85 C rose from 2.6 to 7.9 uV. amp_out is now 10 uV above its final value 50 ns after the pulse, and the difference decays with a time constant near 30 ns. With vbn held by an ideal source the figure is 6.8 uV, so the tail comes from the new operating point and not from the bias line. The limit is 39 uV.

Note that the ratio rests on the match of XMBS to XMTAIL and of XMBN to the sinks. A mismatch of more than about 6% between them takes the margin of the sinks over the tail, so both pairs must be drawn as units of the same orientation next to their mirrors.
