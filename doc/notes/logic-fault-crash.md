# Planted logic fault counted as a crash

**Seen.** In the first sign-off run with the planted logic fault (`tests/faults/logic_larger_signed.patch`), the testbench found 9 failed checks, but sign-off did not count the fault as caught. The logic bench's command had exited with status 2, so the row logic_bench had no figure, and a crash is no catch.

**Cause.** The testbench and the reset test ended with `$fatal` whenever a check failed, which made `make logic` exit non-zero before sign-off could read the printed count.

**Fix.** Both benches now print their count and end with `$finish` on failed checks, so the count is the figure that the row judges. They still end with `$fatal` when the testbench times out, because then no count is complete. In the next sign-off run the fault was caught with `failures = 9`.
