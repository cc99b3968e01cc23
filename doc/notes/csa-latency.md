# Charge amplifier: most of the hit latency

**Seen.** The latency bench gave 23.49 ns at ss, 300 fF, 85 C, with crossing_time_ns 10.16 (`signoff sim signoff/segcal.toml latency --corner ss --at temp=85 --at cdet=300f --samples 0`, 104 CPU s), against the specification's 25 ns. One pulse of that run was rerun by hand from its run folder with pad, amp_out, sfp and sfn saved, starting at 94.8 ns so that it was still flagged at the 105 ns edge. Its times, counted from the start of the pulse, are in the first column of the table below. amp_out first fell by 3.5 mV through Cf while the pad fell, and the pad reached 40.6 mV below vref.

**Cause.** The amplifier took 8.5 ns of the 10.2 ns to the threshold. With 1 pF on amp_out the running loop crossed unity at 14.5 MHz at that corner, and the 4 fC/ns ramp of the pulse ran ahead of it. The followers added about 3 ns more between amp_out and sfp - sfn, and the latch then decided 4.2 ns after its edge. Neither the followers nor the latch is in this cell.

**Fix.** XCL became 0.5 pF. To keep the phase margin at the higher crossing, the non-dominant poles were moved up. XMP7 and XMP8 became 2/0.5 um (same density, a quarter of the gate), XMC2 became 6/0.5 um like XMC1, the input pair became 32 um wide in 4 um fingers, and XMRST became 1.2 um wide, so that its lag falls above the crossing. XMDUM stays half of XMRST. The noise at the latch input rose from 0.131 to 0.139 fC, since the followers' 0.4 pF filter most of the amplifier's wider band, and the amplifier draws 2.4 uW more at tt for its booster.

| Time from the start of the pulse, ss, 300 fF, 85 C | 1 pF, before | 0.5 pF, now |
|---|---|---|
| amp_out 5 mV (2 fC) above its base | 8.50 ns | 6.94 ns |
| sfp - sfn crosses zero | 11.60 ns | 9.25 ns |
| hit rises | 14.38 ns | 13.81 ns |

The steps that led there were each run in a copy of the tree with the latency bench at ss, 300 fF, 85 C, the loop bench at ff, 0 C, 100 fF and the noise bench at ss, 300 fF, 85 C (the commands above with `--corner ff --at temp=0 --at cdet=100f` for the loop). The phase margin is the reset loop's, the worst of the two states.

| Step | delay_ns | crossing_time_ns | Phase margin, ff, 0 C, 100 fF | enc_fc |
|---|---|---|---|---|
| Before | 23.49 | 10.16 | 61.2 deg | 0.131 |
| Booster, XMC1 6/0.5 um, 200 fF on vgc | 23.48 | 10.16 | 59.8 deg | 0.132 |
| The same, XCL 0.7 pF | 22.66 | 9.38 | 53.5 deg | 0.135 |
| Booster, tail of seven units, sinks 22 um | 23.06 | 9.77 | not run | 0.132 |
| The same, XCL 0.7 pF | 22.24 | 8.98 | 52.3 deg | 0.135 |
| Booster, poles moved as above, XCL 0.7 pF | 21.90 | 8.59 | not run | 0.136 |
| The same, XCL 0.5 pF | 21.10 | 7.81 | 65.7 deg | 0.138 |
| The same, booster 4 uA, 100 fF on vgc (now) | 21.09 | 7.81 | 63.1 deg | 0.139 |

A larger tail was dropped. With seven units the sinks carried 27 uA and left saturation at ss and 85 C, and the open-loop gain fell to 60.1 dB. The bench bisects the pulse start to 0.39 ns, so delay_ns moves in steps of that size.

The latency row of the cell as it now stands, from the same command at each point (105 to 156 CPU s a run, the most at ff):

| Corner | 0 C, 100 fF | 0 C, 300 fF | 85 C, 100 fF | 85 C, 300 fF |
|---|---|---|---|---|
| tt | 18.06 ns | 18.48 ns | 18.72 ns | 19.15 ns |
| ss | 19.60 ns | 20.02 ns | 20.65 ns | 21.09 ns |
| ff | 16.76 ns | 17.18 ns | 17.76 ns | 17.80 ns |

The tt and ff points and ss at 0 C, 100 fF were run at the step before the last (200 fF and 2 uA on the booster). At the three ss points that were run at both steps, the two differ by 0.01 ns at most. The other rows the amplifier touches, from the cell as it now stands:

| Row | Command | Figure | Before |
|---|---|---|---|
| noise | `signoff sim signoff/segcal.toml noise --corner C --at temp=85 --at cdet=300f --samples 0` | 0.131 (tt), 0.139 (ss), 0.125 (ff) fC | 0.131 fC (ss) |
| inl (stretch) | `signoff sim signoff/segcal.toml linearity --corner C --samples 0` | 0.89 (tt), 1.09 (ss), 0.95 (ff) % | 0.49 % (ff) |
| power | `signoff sim signoff/segcal.toml power --corner tt --samples 0` | 210.7 uW, amplifier 70.4 uW | 206.0 uW, amplifier 65.1 uW |

The inl figure grew because a pulse of 60 fC or more still turns XMC1 off and the booster takes some nanoseconds to bring vgc back. The "before" figures of inl and power are from the sign-off run that the README records. The noise and linearity benches cost 5 and 55 CPU s a run, the power bench 220.

The output branch was later widened to 15 uA for large hits, and the note "Charge amplifier: large hits" gives the figures of the cell as it now stands.
