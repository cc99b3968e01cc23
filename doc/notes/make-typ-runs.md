# make typ lost its tables and counted time-outs as misses

**Seen.** On a busy machine `make typ` took 51 minutes and 5,135 CPU s and reported 5 of 18 rows as missed, although the channel and power runs had only reached the sign-off tool's 30-minute limit. It always ran eight simulators whatever JOBS said, `make typ VDD=9` was accepted and ignored, and every run deleted the previous tables before it began. Its bench list left out latency_trimmed.

**Cause.** The Makefile held its own list of benches and started four benches of two runs each. Each bench wrote straight into build/typ, and the table read a bench without figures as a miss, whatever the reason.

**Fix.** The bench list is read from `signoff/segcal.toml` (every bench with a deck), so a bench added there is run too. `make typ` refuses any setting on its command line other than JOBS and the tool names, and checks JOBS before anything is deleted. It runs JOBS / 2 benches at a time with two runs each (one bench of one run at JOBS=1), writes into build/typ.new, and moves that folder to build/typ once the table is written. The table gives each row's short name from the configuration, names a row without a figure as not measured (with the time limit as the reason when the bench's log shows it), and ends with a verdict line that counts missed and unmeasured rows apart. `tests/test_make_typ.py` and `tests/test_typ_table.py` cover the refused settings, JOBS, the new folder, a bench added to the configuration, the time limit and the verdict, on small run folders written by the tests.

The command benches (logic, scurve and flow) are not part of `make typ`. They have their own targets (`make logic`, `make scurve`, `make flow-figures`).
