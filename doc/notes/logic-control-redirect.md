# Comparisons in a deck's control section

**Seen.** In the first run of the d_cosim smoke deck (`tests/cases/cosim_smoke.sp`), ngspice printed "ambiguous output redirect" three times and left the vector trim_p undefined.

**Cause.** The deck built the codes with `let trim_p = (v(cal_trimp0)[last] > half) + ...`, and in a control section `>` redirects the output of the command to a file.

**Fix.** The deck now uses the operator `gt` (and `lt` where needed) inside `let`. Every control section must use these, because a failed `let` leaves no vector and a later `print` reports only a warning.
