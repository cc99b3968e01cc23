# Charge amplifier: NMOS cascode headroom at the reset level

**Seen.** The first folded cascode had 48.7 dB of open-loop gain at tt. With the first step of the fix below in place (XRBN 32 kOhm, 12/1 um cascodes), the loop bench gave an open-loop gain (loop_gain_reset_db, the reset loop at 1 kHz) of 50.4 dB at ss, 300 fF, 85 C (`signoff sim signoff/segcal.toml loop --corner ss --at temp=85 --at cdet=300f --samples 0`). The gain bench gave 2.2236 mV/fC at the same point (`signoff sim signoff/segcal.toml gain --corner ss --at temp=85 --at cdet=300f --samples 0`), only 1.1% above the specification's 2.2 mV/fC, and 5 fF of wiring from the pad to amp_out would have taken it below.

**Cause.** The amplifier's output sits at vref (0.35 V) in reset and at the start of every integration, and the NMOS half of the folded cascode (the sink XMS1 under the cascode XMC1) must fit in those 0.35 V. In the first cut, with the folding nodes at 0.24 V, XMC1 had 0.11 V across it against a saturation voltage of 0.12 V, so it worked in its linear region with gm/gds near 10, and the NMOS half of the output resistance fell to about 0.86 MOhm. After the first step, at ss and 85 C, the operating point of that run had XMC1 at 0.16 V against a saturation voltage of 0.14 V (gm/gds 16) and XMS1 at 0.19 V against 0.18 V (gm/gds 17). The NMOS half of the output resistance was about 1.5 MOhm, against about 38 MOhm on the PMOS half, and with the pair's 0.26 mS it set the gain near 51 dB. The two devices share 0.35 V, and a longer sink or a wider cascode moves their saturation voltages by only tens of millivolts, so no split of that headroom reaches 60 dB.

**Fix.** XMC1 is now gain-boosted, and the booster holds fold1 at the drop of XRBN. It came in two steps. First XRBN was cut from 40 to 32 kOhm, which put the folding nodes near 0.19 V, and the cascodes became 12/1 um. That left the gain below 60 dB when hot, so a booster amplifier (XMGT, XMG1 to XMG4, 4 uA) now compares fold1 with the drop of XRBN and drives the gate of XMC1. Its gain is about 17 at ss and 85 C, which multiplies the NMOS half of the output resistance by that much. The booster raised two faults of its own, which set the rest of the sizes:

- Above the booster's bandwidth the gate of XMC1 follows fold1 through its Cgs, so the cascode's gm and the folding pole fall. With 12/1 um cascodes and no capacitor on vgc the reset loop's phase margin at ff, 0 C, 100 fF fell from 61.2 to 52.7 deg. XMC1 became 6/0.5 um, and XCG holds vgc.
- A large pulse turns XMC1 off and drives vgc low. With 200 fF on vgc and a 2 uA booster, vgc took about 50 ns to return, and the 120 fC step of the linearity bench read 11% high at ff (inl_pct 2.82). XCG became 100 fF and the booster 4 uA, which gave 0.95%.

**After.** The figure `open_loop_gain_db` of the loop bench is the reset loop gain at 10 Hz, where the switch closes the loop with a feedback factor of one. The table below is from `signoff sim signoff/segcal.toml loop --corner C --at temp=T --at cdet=300f --samples 0` with the cell as it now stands.

| Corner | Temperature | open_loop_gain_db, now | Before (loop_gain_reset_db) | Worst phase margin over 100, 200 and 300 fF |
|---|---|---|---|---|
| tt, 1.2 V | 0 C | 74.1 dB | 55.8 (1 kHz) | 66.2 deg |
| tt, 1.2 V | 85 C | 68.8 dB | not run | 67.5 deg |
| ss, 1.08 V | 0 C | 71.6 dB | not run | 67.4 deg |
| ss, 1.08 V | 85 C | 66.8 dB | 50.4 (1 kHz) | 68.6 deg |
| ff, 1.32 V | 0 C | 75.4 dB | 56.4 (1 kHz, 100 fF) | 63.1 deg |
| ff, 1.32 V | 85 C | 69.5 dB | not run | 64.8 deg |

The worst phase margin is the reset loop's at ff, 0 C, 100 fF, 63.1 deg against 61.2 deg before. The loop bench costs 7.4 CPU s a run.

The gain bench takes a parameter `cinout` (default 0), a `cparasitic` from the pad to amp_out that stands for wiring across Cf. With 5 fF the gain falls by 1.2% and stays inside the specification's 2.2 to 2.8 mV/fC at every corner. The figures below are from `signoff sim signoff/segcal.toml gain --corner C --at temp=T --at cdet=D --samples 0`, with `--at cinout=5f` for the second column (7.3 CPU s a run). The pedestal grew with XMRST (see the note "Charge amplifier: most of the hit latency") and stays under 0.02 fC. The step at ss, 300 fF, 85 C had settled to 0.03% at 151 ns, where the bench reads it (a rerun of that run folder with amp_out read out to 291 ns).

| Corner | Temperature | Pad | gain_mv_per_fc | with cinout=5f | pedestal_fc |
|---|---|---|---|---|---|
| tt | 0 C | 100 fF | 2.4828 | 2.4524 | -0.0055 |
| tt | 0 C | 300 fF | 2.4826 | 2.4521 | -0.0036 |
| tt | 85 C | 100 fF | 2.4811 | 2.4506 | -0.0066 |
| tt | 85 C | 300 fF | 2.4815 | 2.4510 | -0.0042 |
| ss | 0 C | 100 fF | 2.2584 | 2.2307 | -0.0007 |
| ss | 0 C | 300 fF | 2.2583 | 2.2306 | -0.0005 |
| ss | 85 C | 100 fF | 2.2571 | 2.2294 | -0.0012 |
| ss | 85 C | 300 fF | 2.2578 | 2.2301 | -0.0008 |
| ff | 0 C | 100 fF | 2.7565 | 2.7227 | -0.0170 |
| ff | 0 C | 300 fF | 2.7561 | 2.7224 | -0.0097 |
| ff | 85 C | 100 fF | 2.7542 | 2.7204 | -0.0187 |
| ff | 85 C | 300 fF | 2.7539 | 2.7202 | -0.0108 |

The planted fault tests/faults/csa_feedback_cap.patch still applies and gives 1.7932 mV/fC at ss, 300 fF, 85 C, so the gain row fails (the same command in a patched copy of the tree).

The output branch was later widened to 15 uA for large hits, and the note "Charge amplifier: large hits" gives the figures of the cell as it now stands.
