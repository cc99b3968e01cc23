# Bench cost: trip searches and a looser tolerance

**Seen.** The whole of `.ci/run` took about 15,000 CPU s on the schematic, more than a 2-core CI machine can finish in its 120 minutes. The offset row alone was 80 runs of the trim deck at 118 CPU s each. The trim, range and latch decks found their trip points with slow ramps (60 cycles of 0.1 mV, 120 cycles of 1 mV, and 80 cycles of 25 uV to 1 mV), and the latency deck ran its whole record twice.

**Cause.** Time points, not the `.tran` step, set the cost (about 0.14 CPU s for each simulated ns of the whole channel), and most of each ramp lies far from the trip.

**Fix.** The trim, range and latch decks now find each trip by successive approximation. A bench block, `benches/trip_search.sv`, runs in Icarus through d_cosim beside the calibration logic (trim) or as three searches (range, latch). It sets an 8-bit code, which a behavioural source in the bench turns into vref (trim), the amplifier-output stand-in (range) or the latch's differential input (latch). Each trial is held for two periods (trim) or three (range, latch, and the coarse untrimmed search of `make mc`), and only the decision of its last rising edge counts. Its own testbench (`make search-test`) checks known trips on both sides of the middle, at both ends of the span, and against a chain that lags by one or two periods. The decks start from their operating point, except the channel and power decks, which show power-up. The latency deck bisects the pulse phase, as the note "Latency bench did not reach the worst clock phase" describes, and its fixed phases run only with `phases=1` (`make corners`). The test cases of the channel bench run at 200 fF alone.

The trim, range, latch and channel decks also set `reltol=1e-3`, which halves the cost of the first three and cuts that of the channel deck by a third. Every figure that a row or a test case reads stayed the same to its printed resolution, at 1e-3 and at 1e-4 side by side. These runs were made on 2026-12-23 with the schematic latch; the 1e-4 runs are the same run folders rerun by hand without the deck's `.option` line.

| Deck, point | Figure | reltol 1e-4 | reltol 1e-3 |
|---|---|---|---|
| trim, tt | trip code, offset_mv | 119, -0.4 | 119, -0.4 |
| trim, ss 85 C, seeds 1 to 4 | trip code | 133, 114, 125, 120 | 133, 114, 125, 120 |
| trim, ss 85 C, seeds 1 to 4 | trim_p / trim_n codes | 0/19, 3/0, 5/0, 0/0 | 0/19, 3/0, 5/0, 0/0 |
| trim known answer, tt, cal=0 | offset_mv at vlo_shift 0 and 3 mV | -0.4, 2.6 | -0.4, 2.6 |
| range, ss 0 C | codes zero, p, n | 132, 144, 119 | 132, 144, 119 |
| range, ss 0 C | range_mv | 34.25 | 34.25 |
| latch, tt | codes a, b, c | 127, 147, 108 | 127, 147, 108 |
| latch, tt | step_mv | 0.8 | 0.8 |
| latch, tt | delay_ns, power_uw | 2.02, 84.8 | 2.00, 84.6 |
| channel, tt, 200 fF | trim codes, false_flags, hit_4fc, pulse_step_mv | 0/0, 0, 10, 9.6637 | 0/0, 0, 10, 9.6637 |

The latch deck prints its delay to 0.1 ns and its power to 1 uW, the resolution at which both tolerances agree.

The cost of a run before and after, at one corner. The "before" column is the README's table of 2026-12-22 (schematic latch). The "after" column is taken from the run folders of `signoff run signoff/segcal.toml -j 8` and `signoff run signoff/latch.toml -j 8` of 2026-12-23, with the drawn latch extracted, which is heavier to simulate than its schematic.

| Deck | Runs in a sign-off run | CPU s a run, before | CPU s a run, after |
|---|---|---|---|
| trim | 80 (ss) | 118 | 34 |
| range | 2 (ss) | 508 | 115 |
| latch | 6 (latch configuration) | 306 | 103 |
| latency | 6 | 218 | 141 |
| channel | 8 | 210 | 183 |

**After, for the latency decks.** The latency decks now run their trials in one transient that pauses at each event (the trimmed deck must, since its d_cosim logic cannot be restarted), with 100 ns trials and the bisection over crossing times of 2.5 to 15 ns. They also set `reltol=1e-3`. Side by side at the same eight points, `signoff sim signoff/segcal.toml latency --corner ss,ff --at temp=85,0 --at cdet=300f,100f --samples 0` on 2026-12-23 gave the same delays within 0.01 ns at either tolerance, for 128 and 75 CPU s a run at ss, 300 fF and 85 C:

| Point | delay_ns, reltol 1e-4 | delay_ns, reltol 1e-3 |
|---|---|---|
| ss, 300 fF, 85 C | 21.628 | 21.629 |
| ss, 300 fF, 0 C | 20.564 | 20.569 |
| ss, 100 fF, 85 C | 21.185 | 21.186 |
| ss, 100 fF, 0 C | 19.758 | 19.762 |
| ff, 300 fF, 85 C | 18.335 | 18.343 |
| ff, 300 fF, 0 C | 17.715 | 17.724 |
| ff, 100 fF, 85 C | 17.908 | 17.915 |
| ff, 100 fF, 0 C | 17.299 | 17.309 |

The 1e-4 column is from the latency runs of `signoff run signoff/segcal.toml` of that day, which still had 130 ns trials; the 100 ns trials at 1e-4 gave 21.628 ns at ss, 300 fF and 85 C as well (128 CPU s).

## Shared setup, shorter records and a coarser step

**Seen.** The CPU total of `.ci/run` was 9,184 s on this machine, 135 times the gain bench at tt (68 CPU s for its 8 runs), against the specification's budget of 110 such benches. The carry runs at ss had reached the sign-off tool's 30-minute limit on a busy machine.

**Cause.** The largest shares are the offset row (80 trim runs), the channel rows (8 runs of about 1.5 us of the whole channel) and the carry runs. The channel test cases ran the full 100 quiet cycles, although they only check that a hit during calibration leaves a working trim, and the power deck averaged over 1 us of a channel that is periodic after release.

**Fix.** Each change below was checked side by side against the deck before it on the points named, and each figure that a row or a test case reads stayed the same.

| Deck | Change | Points compared | Result |
|---|---|---|---|
| power | 400 ns average from 400 ns instead of 1 us | tt | power_uw 210.98 uW and every block's share the same |
| channel test cases | 20 quiet cycles (`quiet=20`) instead of 100 | tt, 200 fF, both cases | hit_4fc 10 and false_flags 0, as before |
| carry | the run stops once busy has stayed low for 15 ns, checked every 20 ns from 1550 ns, instead of running to 1700 ns | tt 27 C; ss 0 C | every trip, unit step and carry the same |

The channel deck takes the number of quiet cycles as the parameter quiet, whose default of 100 the quiet rows read. Some changes were tried and not kept, because a figure moved or nothing was saved:

| Deck | Change | What moved |
|---|---|---|
| trim | `.tran` step 0.2 ns | the same codes at tt and at ss 85 C (seeds 1 to 4, 14% less time), but at ss 0 C the trip moved by one code (50 uV) on seeds 1 to 4 of 8, for no saving there |
| trim | `.tran` step 0.5 ns | the fine search did not finish |
| channel | `.tran` step 0.2 ns | the run stopped on a time step too small at 577 ns |
| linearity | reltol 1e-3 | inl_pct from 0.89492 to 0.89561 % |
| linearity | `.tran` step 0.2 ns, 0.5 ns | inl_pct to 0.89614 and 0.90193 % |
| power | reltol 1e-3 | power_uw from 210.99 to 210.62 uW |
| memory | reltol 1e-3 | trip_mv from -2.031 to -2.063 mV (one bisection step) |
| latency | `tran` step 0.1 ns instead of 0.05 ns | delay_ns from 18.707 to 18.711 ns |
| carry | `.tran` step 0.1 ns instead of 50 ps | each trip by up to one search code, for 22% less time |

The cost of a run before and after, measured with `/usr/bin/time -f "%U %S"` around single runs of `signoff sim` from the tree before the change and from this one, started side by side so that both saw the same load. The power pair is `signoff sim signoff/segcal.toml power --corner tt --at temp=27 --at cdet=200f --samples 0 -j 1` (2026-12-24), and the channel case is the same command for the channel bench with `--at qcal=4f --at tcal=140n --at vlo_shift=0` and `--at quiet=100` or `--at quiet=20` (2026-12-24).

| Deck, point | Runs in CI | CPU s a run, before | CPU s a run, after |
|---|---|---|---|
| power, tt | 1 | 296 | 154 |
| channel test case, tt, 200 fF | 2 | 174 | 72 |
| carry, tt, 27 C | 4 | 349 | 317 |
| carry, ss, 0 C | 4 | 284 | 259 |

The carry pairs are `signoff sim signoff/latch.toml carry --corner tt --at temp=27 --samples 0 -j 1` and the same at `--corner ss --at temp=0` (2026-12-24), each against its own run folder rerun by hand with the earlier control section. These changes take about 450 CPU s from a CI run here, so the total stays above the budget of 110 gain benches. The other decks kept their cost. The table gives the runs of 2026-12-23 at tt and 27 C (200 fF where the deck has a pad), before and after the shared setup include, each pair run in two queues side by side while other runs shared the machine, so single values differ by up to about 20% from one run to the next. Side by side, the linearity deck took 65.5 CPU s before and 66.9 CPU s after (2026-12-24), so the include itself costs no time.

| Deck | CPU s, before | CPU s, after |
|---|---|---|
| loop | 9.8 | 9.4 |
| noise | 5.5 | 5.3 |
| linearity | 57 | 74 |
| dac | 6.7 | 8.5 |
| trim | 44 | 47 |
| latency | 81 | 93 |
| range | 111 | 99 |
| latch | 83 | 76 |
| carry | 322 | 316 |
| channel | 177 | 154 |
| latency_trimmed | 129 | 136 |
| scurve | 168 | 195 |
| trim, ss 0 C, 8 seeds together | 382 | 353 |
| channel, ss 85 C, vlo_shift 17 mV | 177 | 155 |

Every configuration now sets `patience = 2`, which gives each run 60 minutes, because the longest runs (carry, channel and power at ss) come within a factor of three of 30 minutes here.
