Design review
=============

The architecture of the channel was reviewed before any circuit was drawn, by reviewers who were given only the requirements and the architecture. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the architecture and the specification added the cases from 9 on. The table gives each failing case, how serious it is, what was done, and the test or run that covers it now. A case whose part is not built yet is also a row of ``signoff/pending``.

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
     - every bank unit in ``cells/segcal_latch.spice``; DRC of the drawn latch in the latch configuration, clean in ``signoff run signoff/latch.toml`` of 2026-12-23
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
     - The complete logic repeats the search and accepts a code only when two successive searches agree within one step, four searches at most.
     - the logic testbench's cases with a hit on the sign decision and on the last decision of either search, on both banks, with the chain taken from the model; ``tests/cases/trim_hit_on_sign.toml`` (40 fC on the first sign decision, which the single search loses); ``tests/cases/channel_hit_on_sign.toml`` and ``channel_hit_on_last.toml`` (4 fC, which passes with either logic, see L11)
   * - 9
     - At the slow corner the first bank (Cu 2.2 fF, C0 130 fF, I/gm 50 mV) reaches only about 19 to 26 mV of range, against 30 mV budgeted. About 1% of pixels could not be trimmed, and no row measured the range.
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
     - the logic testbench's one-step cases; ``tests/cases/trim_hit_on_last.toml`` (40 fC on the last decision of the first search, which leaves it one step short; the single search loads that code)

Review of the first landing
---------------------------

The first landing, with the whole channel on the schematic, was read again and CI was rerun on a clean clone. The worst offset seed was rerun with its inner nodes saved. The findings L1 to L7 come from that reading, and the rows after them from the work that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``.ci/run`` cost about 15,000 CPU s, of which the 80 offset runs took 9,400. A 2-core CI machine cannot finish that in 120 minutes.
     - serious
     - The trim, range and latch decks find their trips by successive approximation through d_cosim, start from their operating point, and run at ``reltol=1e-3``, which left every figure that a row or case reads unchanged side by side with 1e-4. The latency deck bisects the pulse phase instead of running its record twice, and its fixed phases run only in ``make corners``. The channel test cases run at 200 fF alone.
     - ``.ci/run`` prints the CPU seconds of the build, the tests, each configuration and the total; the note "Bench cost: trip searches and a looser tolerance"
   * - L2
     - Decision memory: at ss, 85 C, seed 10 the hit toggled 1, 0, 1, 0 over 0.6 mV of the measuring ramp, and each bank's residues spread over 1.2 to 1.3 mV against a 0.71 mV step.
     - serious
     - The case held without mismatch. The 1 um precharge devices XM7 and XM8 left p and n 13 to 18 mV short of vdd at the next edge, and the last winner 2 mV ahead, with a matching trace in the followers. They are 4 um wide now.
     - row ``latch_memory`` on the memory bench (16 decisions 0.1 mV past the trip, none may differ from the one before, ss at 0 and 85 C); the offset row; the note "Latch decisions that remembered the one before"
   * - L3
     - No channel run trimmed anything, because the schematic corners carry no mismatch and calibration ended at code 0.
     - serious
     - The channel bench takes ``vlo_shift``. Rows ``channel_trim_hit`` and ``channel_trim_quiet`` run it at ss with vlo 17 mV above vref, about half the trim range.
     - rows ``channel_trim_hit`` and ``channel_trim_quiet``
   * - L4
     - The noise and loop benches loaded the followers with 10 fF stand-ins instead of the latch.
     - minor
     - The DC benches (gain, loop, noise, linearity) share ``benches/front_dc.inc``, which loads the followers with the latch, its clock low and its banks empty.
     - noise, loop, gain and linearity benches
   * - L5
     - The input pair's comment claimed 10 um2 of gate, where W times L is 1.3 um2.
     - minor
     - The comment is corrected. The precharge, C0 and bank comments were rewritten with the devices that changed.
     - reading of ``cells/segcal_latch.spice``
   * - L6
     - ``make typ`` ran the offset row's 80 mismatch runs at tt, 5,600 CPU s in 13 minutes on 8 cores without finishing, and printed nothing on the way.
     - serious
     - ``make typ`` runs every bench once at tt with ``--samples 0`` and says what it runs. The samples belong to ``make mc``.
     - the README's run time of ``make typ``
   * - L7
     - A plain ``make`` only checked for Icarus, because ``mk/cosim.mk`` was included ahead of ``all``.
     - minor
     - The Makefile names ``all`` as its default goal, and ``all`` builds the d_cosim logic and the drawn latch.
     - ``make`` on a clean clone, which ``.ci/run`` calls
   * - L8
     - The latency bench placed two pulses from a crossing time measured once, but the crossing moves with the clock phase by the latch's kickback, so both were flagged at the edge they were meant to miss. The row read 18.2 ns at tt for a case that it never measured.
     - serious
     - The bench bisects the pulse start for the latest pulse still flagged at an edge, and times the pulse just after it.
     - latency row; the note "Latency bench did not reach the worst clock phase"
   * - L9
     - The first drawn latch tripped about 3 mV off centre without mismatch, because clkd coupled 0.78 fF more to outp than to outn. Its wiring also cut the trim step by a quarter and the range at ss to 28.4 mV.
     - serious
     - Every track of the latch carries one net on the left and its mirror on the right, the clock buffer is split about the axis, and the bank's top plates are joined by straps instead of a sheet. C0 shrank from 10.8 to 9.7 um a side to make room for the 44 fF of drawn wiring on each internal node.
     - rows ``offset_drawn`` and ``trim_step`` of the latch configuration; row ``trim_range``; the notes on the latch layout
   * - L10
     - On the same drawn latch each floating bottom-plate net carried 7 to 33 fF of fixed load (the bit tracks across the channel and the driver slices), so an off unit stayed partly connected and each bit outweighed the bits below it plus one unit. Calibration landed in the gaps: 10 of 80 seeds ended on codes 3, 7 or 23 with residues up to 2.95 mV, and the channel at ss with vlo 17 mV above vref missed one decision of ten.
     - serious
     - Each bit's switch pair sits at the array under its plate line, so only the gate lines run from the driver slices, and each bit's plates are joined by Metal5 bridges. The fixed load fell to 1.3 fF on bit 0 and 10.5 fF on bit 5. The carry from code 7 to 8 still moves the trip by 1.75 unit steps, where the others stay under 1.3.
     - offset row; rows ``channel_trim_hit`` and ``channel_trim_quiet``; the note "Drawn trim banks were not binary through the load on their floating bottom plates"
   * - L11
     - The channel cases with a 4 fC hit on the sign decision and on the last decision passed with the single search too. On the transistors the hit moves amp_out by under 1 mV at tt (-0.46 and +1.73 mV at ss), not the 4.9 mV that finding 8 estimated, so these cases never tested the repeated search.
     - serious
     - The two cases stay. Two calibration cases on the trim deck use the 40 fC hit of finding 8, with vlo below vref so that calibration must trim, and expect the bank, the code of the undisturbed run and the offset. Both fail with the single search and pass with the repeated one.
     - ``tests/cases/trim_hit_on_sign.toml`` and, on the redundant bank, ``tests/cases/trim_hit_on_last_odd.toml`` (``tests/cases/trim_hit_on_last.toml``, made for the binary bank, is a listed miss in ``signoff/pending``); the note "A 4 fC hit during calibration did not disturb it"
   * - L12
     - The first repeated search put its comparison of two searches behind hit, which reaches the logic about 4 ns after the rising edge and leaves about 1 ns before the falling edge. The flow gave -2.50 ns of setup slack at the slow corner.
     - serious
     - The logic works out its next state for both values of hit from its registers and lets hit pick one in ``segcal_select``, which synthesis keeps as a module of its own. The largest code of the searches is taken in a cycle late.
     - rows ``setup_slack``, ``hold_slack`` and ``route_violations`` on the flow bench
   * - L13
     - Near its trip the latch and its SR latch took 4.0 to 4.2 ns at ss from the clock edge to flag (0.06 to 0.1 mV of overdrive, in the s-curve bench's bisection), against the 5 ns after which the logic reads hit. A smaller overdrive is read late.
     - minor
     - None. A decision that is read late had less overdrive than the 0.06 mV that took 4.15 ns, far inside one trim step (0.7 mV at ss), so it acts like noise on that one decision, which the repeated search absorbs.
     - the s-curve bench at ss (row ``model_agreement``); the page "Channel model and s-curve"

Review of the drawn latch, the model, the logic and the datasheet
-----------------------------------------------------------------

Both configurations had passed on a clean clone when the cells, benches, layout script and configurations were read again, the worst offset and latency runs rerun with their nodes saved, and every command of the README tried on a fresh clone. The findings R1 to R10 come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The calibration logic was clocked at 100 MHz for ever. The flow's report gave its clock network alone 120 uW (slow) to 186 uW (fast), more than the analog channel, so the pixel was over the 250 uW power row.
     - serious
     - The logic's clock passes the kit's clock gate (sg13g2_lgcp_1), enabled only while a search runs or start changes, and every register sits behind it. dac_code is worked out from the calibrated flag and thr_code instead of being a register. The flow prints the idle power with the clock gated and every input still, and a row holds it.
     - row ``idle_power`` (at most 10 uW) on the flow bench; the logic testbench's idle windows, which count any register that moves and any edge of the gated clock; the note "Idle calibration logic drew more than the analog channel"
   * - R2
     - The open-loop gain was 53.8 dB at ss and 0 C and 48.9 dB at 85 C, held down by the NMOS cascode with 0.17 V across it. The gain row had 1.1% of margin at ss, 300 fF, 85 C, and failed with 5 fF from in to out.
     - serious
     - A gain-boost amplifier holds the folding node under XMC1. The output load fell from 1 pF to 0.5 pF for speed, with the mirror and cascodes resized for phase margin. Gain, phase margin and latency run at 0 and 85 C.
     - rows ``open_loop_gain`` (at least 60 dB), ``gain`` and ``gain_wired`` (the gain bench with 5 fF from in to out), ``phase_margin``, ``noise``; the note "Charge amplifier: NMOS cascode headroom at the reset level"
   * - R3
     - The latency bench ran with empty banks. At ss, 300 fF, 85 C it gave 23.49 ns, and 24.02 ns with trim_n 23, under 1 ns from the limit.
     - serious
     - The amplifier is faster (see R2). A second latency bench calibrates first, with vlo 17 mV above vref as in the channel_trim rows, and keeps the code. Both benches run their trials in one transient, because d_cosim cannot be restarted.
     - rows ``latency`` (empty banks, every corner, 0 and 85 C) and ``latency_trimmed`` (ss, 300 fF, 0 and 85 C, vlo 17 mV above vref)
   * - R4
     - Each of the four largest residues of the offset row sat one code below a carry. The carry from 7 to 8 moved the trip by about 1.75 unit steps.
     - serious
     - The banks are redundant, with bits of 1, 2, 4, 7, 14 and 28 units, and the plate switches of bits 2 and 3 are wider, so that their plate load grows with their weight. The largest carry fell to 1.11 steps, at a cost in trim range (32.3 mV at ss and 0 C).
     - row ``bank_carry`` of the latch configuration (at most 1.25 steps, ss and ff, 0 and 85 C); rows ``offset`` and ``trim_range``; make mc; the note "Carries of the drawn trim banks exceeded one step"
   * - R5
     - Gain, phase margin, hit, quiet and latency never reached slow and hot or fast and cold.
     - serious
     - Gain, phase margin and latency run at 0 and 85 C at every corner.
     - rows ``gain``, ``phase_margin`` and ``latency``; hit and quiet at ss, 85 C and ff, 0 C are left to the crossings run
   * - R6
     - Block benches put ideal stand-ins for the IP's own blocks: a B-source and 10 kOhm for the follower in the latch bench, a B-source for the amplifier in the range bench, an ideal source for amp_out in the memory bench, a follower gate with no source impedance in the DAC bench, and trim and code lines tied straight to 0 V in the latency bench.
     - minor
     - The latch, carry and s-curve latch decks drive the latch through the follower pair, fed through 1 kOhm; the range and memory decks take amp_out from the amplifier held in reset, fed at vref; the DAC deck feeds the follower through 1 kOhm; every trim and code line of every deck reaches the latch and the DAC through 500 Ohm and their own drivers.
     - the latch, carry, range, memory, dac and latency benches
   * - R7
     - The DAC settled in 54.8 ns at ss against a wait of 55 ns before release, and the dac_settle row allowed 100 ns.
     - minor
     - The wait before release is 85 ns, 1.5 times the slowest settling, and the dac_settle row's limit is that wait.
     - row ``dac_settle`` (at most 85 ns); the channel bench's check that calibration ended tsettle before release
   * - R8
     - Every trim run printed "Too many iterations without convergence" at its stop.
     - minor
     - The line is how ngspice reports a stop condition met during run or tran; a stop met after resume prints "pause requested". The trim deck says so. The same deck run to its end without the stop gave the same codes and offset and no such line.
     - the trim bench's comment; a side-by-side run at tt
   * - R9
     - make mc CORNER=xx stopped only after it had emptied the previous results.
     - serious
     - Every setting of make mc is checked when the Makefile is read, before any rule runs, and a run writes into build/mc.new, which replaces build/mc only when it has ended.
     - ``tests/test_make_mc.py``: bad CORNER, SEEDS, VDD, TEMP and JOBS leave the earlier results in place
   * - R10
     - make typ ended with the last bench's raw figures, make datasheet named only the first missing input, and the README's setup said nothing of requirements.txt, FLOW_HOME or the tool versions.
     - minor
     - make typ ends with one table of every row it ran, with its netlist, and a verdict line. make datasheet names every missing input with the command that makes it. The README has a setup section, and make tools checks for KLayout and the Python packages too.
     - ``scripts/typ_table.py``; ``tests/test_datasheet.py``; the README

Review of the repairs and the gain-boosted amplifier
----------------------------------------------------

The landing that mended R1 to R10 was read and rerun. The worst cases of the amplifier were rerun with their nodes saved and with step decks of their own, and the README's commands were tried on a fresh clone on a machine that other runs kept busy. The findings G1 to G8 come from that review. The figures of each fix are in the notes that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A 120 fC pulse at ss, 85 C, 300 fF asked about 12 uA through Cf while the output branch carried 5.7 uA. The input pair steered its whole tail into fold1, XMC1 turned off and the booster pulled vgc from 0.5 V to 0.09 V. amp_out overshot by 18% and was still 19.5 mV high 40 ns after the pulse. The inl row, which had never run at 85 C, read 2.98% there with 300 fF.
     - serious
     - The sinks XMS1 and XMS2 are six units (28 uA), more than the whole tail, so the pair can no longer take all of their current from XMC1, and the output branch carries about 15 uA. XMC1, XMC2 and the PMOS mirror and cascodes are widened for the new current. At 120 fC XMC1 keeps at least 4.9 uA at ss, 85 C and vgc stays within 30 mV of its rest level.
     - rows ``settle_slow``, ``settle_fast``, ``settle_small_slow``, ``settle_small_fast``, ``settle_array_slow`` and ``settle_array_fast`` (the settle bench, at most 39 uV); row ``inl`` at the twelve points of the lock; the note "Charge amplifier: large hits"
   * - G2
     - The 85 ns wait before release was 1.5 times the step from 1 to 4 that dac_settle measured, but the logic steps dac_code from 0 to thr_code. The steps in the middle of the range were the slowest (65.0 ns from 0 to 20 at ss, 0 C), so the wait was 1.31 times the slowest step.
     - moderate
     - The string units are 2 um wide and the tree switches 4 um, which brings the slowest step to about 41 ns. The dac bench times the steps 0 to 31, 31 to 0, 0 to 25 and 1 to 4, and prints the wait over the slowest of them.
     - rows ``dac_settle`` (the slowest step, at most the 85 ns wait) and ``dac_wait_margin`` (at least 1.5); the note "Threshold DAC settled slowest in the middle of its range"
   * - G3
     - The open-loop gain row read only at the reset level. At ss, 85 C the gain was 57.8 dB with amp_out at 0.70 V, and XMS1 sat at the edge of saturation.
     - moderate
     - XRBN is 36 kOhm, which lifts the folding nodes to about 0.20 V and gives XMS1 17 mV of headroom, and the PMOS mirror and cascodes are wide enough to stay saturated at the top of the range.
     - row ``open_loop_gain_high`` (at least 60 dB with amp_out held at the level of a 120 fC hit on the corner's own Cf, 0 and 85 C)
   * - G4
     - A start that arrived while the logic was busy was dropped without a trace. The time that the latch takes to decide near its trip with a full bank had never been compared with the time that the logic allows.
     - minor
     - The datasheet states that a start seen while busy is ignored. The decision bench measures 5.01 ns at ss, 85 C, 0.1 mV past the trip with every bit of trim_p on, against 4.0 ns in the flow's constraints, so the flow now times hit against 5.2 ns, and the logic's registers take their clock through three of the kit's delay cells behind the clock gate (about 1.6 ns at the slow corner).
     - the logic testbench's cases of a start while busy; row ``latch_decision`` (at most 5.2 ns); rows ``setup_slack`` and ``hold_slack`` on the flow bench; the note "Slowest latch decision arrived after the logic registered hit"
   * - G5
     - The bench setup was typed again in each deck, and the copies disagreed on the source impedances of the logic lines and the clock. The front end was wired three times, four s-curve decks measured what the sign-off decks measure, the d_cosim models were declared in five places, the Makefile's bench list missed latency_trimmed, and plain ``pytest tests`` did not collect.
     - serious
     - One include holds the supply, references, biases, clock and logic lines with their source impedances as named parameters (200 Ohm for the clock, 500 Ohm for logic lines). One front-end cell is used by the channel cell, the operating-point include and the power deck. One include declares every bridge and d_cosim model. The model runs the sign-off decks themselves for its block figures, make typ reads its bench list from the configuration, one module reads table.md, values.csv and the wrdata files, and pytest.ini names the tests' folder.
     - the note "Bench setup, front end and bridges", with each deck run before and after the change; ``tests/test_results.py``; make typ
   * - G6
     - make typ ran eight simulators whatever JOBS said, took ``make typ VDD=9`` and deleted the previous tables, and reported a run stopped at the sign-off tool's time limit as a missed row. Runs of the carry and channel benches reached that limit on a busy machine.
     - serious
     - make typ follows JOBS, refuses any setting that it does not take, writes build/typ.new and swaps it in at the end, names a time-out as not measured and ends with a verdict line. The longest runs are shorter, and the configurations allow each run twice the tool's time with the reason beside the setting.
     - ``tests/test_make_typ.py`` and ``tests/test_typ_table.py``; the note "Bench cost: trip searches and a looser tolerance"
   * - G7
     - The README and the datasheet disagreed on several figures, the datasheet wrote the same make mc settings whatever the run's own were, and make tools did not check Magic, OpenROAD or FLOW_HOME.
     - minor
     - The README gives a few headline figures and points to the datasheet for every row. make mc writes its settings beside its runs, and the datasheet reads them. make tools checks Magic, OpenROAD and FLOW_HOME.
     - ``tests/test_make_mc.py``, ``tests/test_datasheet.py`` and ``tests/test_make_tools.py``
   * - G8
     - Machines of this kind differ in speed by about three times, so a CPU total in seconds did not say whether CI would finish on another machine.
     - serious
     - CI times the gain bench at tt at its start and prints its CPU total also as a multiple of it, against a budget of 110, with its wall time and the least time that two cores of the same speed would need. The benches were made cheaper where no figure moved.
     - ``.ci/run``'s printed totals; the README's run time section
