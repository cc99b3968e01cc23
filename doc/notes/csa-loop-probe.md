# Charge amplifier: breaking the loop for the phase margin

**Seen.** An ngspice `.probe I(device,node)` on a port of XCSA does not break the amplifier's loop, so it cannot be used to measure the loop's phase margin.

**Cause.** `.probe` inserts its zero-volt source only at terminals of top-level instances. The amplifier's loop closes inside segcal_csa (through XCF and the reset switch to the gate of XMIN1).

**Fix.** The loop deck runs the intact circuit for its DC point, then copies the run's own netlist (run.sp and cells.spice), moves the gate of XMIN1 to a new node loop_gate in the copy, connects the bench source Vloop between xcsa.loop_gate and pad, and sources the copy. The product cell is not edited, and the copy holds the same DC point as the intact circuit (dc_shift_uv, under 20 uV). Two AC runs, one with Vloop carrying 1 V and one with Iloop carrying 1 A into pad, give the loop gain by Tian's combination. The same is repeated with rst at vdd.

Two details of ngspice matter here:

- A `shell` line loses its backslashes and treats `>` as its own redirection, so the copy is made with `cp` and edited with `sed -i` using patterns without backslashes.
- Plot names after `source` are not predictable (op2 can be followed by ac2), so each AC plot is kept by name in a variable.

The method was checked in a separate deck on a two-stage loop of ideal transconductors with finite impedance on both sides of the break. The phase margin and unity-gain frequency agreed with the return ratio worked out by hand to 0.001 deg and 0.01%, at 75 deg and at 44 deg.
