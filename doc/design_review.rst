Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reviewers who were given only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan and the specification added the cases from 9 on. The table gives each failing case, how serious it is, what was done, and the test or run that covers it now. A case whose part is not built yet is also a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bank was put on the slow side in one place and on the favoured side in another. A seed with +8 mV of offset then drives every decision to 1, the code runs to 63 and the offset grows to about 48 mV.
     - serious
     - One rule: hit = 1 at the sign decision selects trim_p (node p, the inp side), and a bit is kept while the next decision still equals the sign.
     - ``tests/cases/trim_vlo_below.toml`` and ``tests/cases/trim_vlo_above.toml`` (calibration at typical with vlo 6 mV below and 3 mV above vref, code on the correct bank, offset within limits); the logic testbench's cases of both signs
   * - 2
     - With the input pair in strong inversion the trim step needs 0.3 to 0.47 pF on each internal node, and the latch alone then draws 96 to 136 uW.
     - serious
     - The pair is held near weak inversion by a sized tail, C0 is cap_cmim, and the latch's dynamic power is charged to its own budget line.
     - power bench, with each block's share printed; latch bench (trim step and range)
   * - 3
     - The trim ramp ran after dac_code had taken the threshold code, so every seed read about 5 mV.
     - serious
     - The trim bench holds thr_code at 0, and the figure is vref at the first flagged decision less vref during calibration.
     - ``tests/cases/trim_known_answer.toml``: with calibration held off, moving vlo by 3 mV moves the figure by 3.0 mV within 0.1 mV
   * - 4
     - A 1.14 um square bank unit is under the MIM area rule (MIM.f), so no drawn latch could pass DRC.
     - serious
     - The unit is a 1.15 um square (1.32 um2, about 2.2 fF).
     - every bank unit in ``cells/segcal_latch.spice``; DRC of the drawn latch when it exists
   * - 5
     - The noise budget stopped at amp_out. The kT/C of lightly loaded dac_out and follower outputs raised the noise at the latch input to two or more times the limit.
     - serious
     - Noise is measured at the latch input, v(sfp, sfn), and referred to the pad charge. amp_out, sfp, sfn and dac_out each carry a cap_cmim load.
     - noise bench, enc_fc with enc_amp_out_fc printed beside it
   * - 6
     - The offset row is 80 runs at the slow corner. At 2.5 us of the whole channel each it fills most of the CI time.
     - serious
     - The trim deck stays near 1 us and saves only the nodes it measures. The coarse untrimmed ramp is left to the Monte Carlo target.
     - ``.ci/run`` prints the time of each configuration; the README's table of CPU time per bench
   * - 7
     - Latency pulses at fixed phases all cross the threshold before the next edge, so the worst phase is never measured.
     - minor
     - One pulse measures tc, and two more start tc less 50 ps and tc less 0.5 ns before a rising edge. Four fixed phases remain as a cross-check.
     - latency bench
   * - 8
     - A 4 fC hit during calibration lifts amp_out by about 5 mV through the reset switch. On the sign decision it puts the bank on the wrong side.
     - minor
     - The complete logic repeats the search and accepts a code only when two successive searches agree within one step. Not built yet.
     - listed miss ``repeated_search`` in ``signoff/pending``; the logic testbench prints the case as an expected miss
   * - 9
     - At the slow corner the plan's bank (Cu 2.2 fF, C0 130 fF, I/gm 50 mV) reaches only about 19 to 26 mV of range, against 30 mV budgeted. About 1% of pixels could not be trimmed, and no row measured the range.
     - serious
     - The case held: with the bank switch on the internal node, as planned, the first latch reached 26 mV at the latch input at ss and 0 C while its step at ff was 1.05 mV. The switch moved to the bottom plate of each unit (an NMOS to ground when the bit is on, a PMOS that precharges the floating plate when it is off), so a unit counts fully at every corner, and C0 and the pair were sized against step and range together. A row of the project's own, ``trim_range``, holds the range each way referred to amp_out at the slow corner, 0 and 85 C.
     - ``trim_range`` row on the range bench; the latch bench prints the step and the range at the latch input; the design note "Bank switch at the internal node lost range at the slow corner"
   * - 10
     - The loop was checked only with rst low. In reset the amplifier is a unity-gain buffer and its crossover is about 1.4 times higher, so it has less margin in the state that calibration uses.
     - serious
     - The loop bench runs with rst low and rst high and reports the smaller margin as phase_margin_deg.
     - loop bench; row ``phase_margin_reset`` of the project's own
   * - 11
     - Two searches that differ by one step can leave almost 2 mV of offset, when a hit moves the last decision of either search.
     - serious
     - When two accepted searches differ by one step, the code of larger magnitude is loaded, which keeps the residue within one step. A hit on the last decision joins the calibration cases.
     - not built yet: listed with finding 8 under ``repeated_search`` in ``signoff/pending``
