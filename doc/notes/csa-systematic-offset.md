# Charge amplifier: systematic offset after the large-signal repair

**Seen.** After the sinks were raised to six units and given their own bias (see "Charge amplifier: large hits"), the chain's offset without calibration at tt moved from -0.4 mV to about -2.5 mV, referred to amp_out. `signoff sim signoff/segcal.toml trim --corner tt --samples 0 --at vlo_shift=5m,6m --at cal=1,0` (2026-12-24) gave 2.5 mV at vlo_shift 5 mV and 3.5 mV at 6 mV with cal=0, and calibration then ended on trim_n 3 and 4 with residues of 0.25 and 0.55 mV. With vlo 3 mV above vref, calibration now ends with both banks empty and a residue of 0.5 mV, less than one trim step, where it used to load trim_n.

**Cause.** Not established. The run above separates the amplifier from the DAC's change only by size: the DAC's string draws about 7 uA through the bench's 50 Ohm reference, which moves dac_out by about 0.35 mV, so most of the shift comes from the amplifier in reset. The folding nodes are set differently on the two sides (fold1 by the booster at the drop of XRBN, fold2 by XMC2 from vbnc), and with the sinks at 28 uA a small difference in their drain voltages gives a larger difference in current, which the input pair must take up. This has not been checked with the operating points of the two sides.

**Fix.** None yet. Calibration removes the offset, which takes about 2.5 mV of the 30 mV that the trim range must cover each way. The offset row and make mc run with it. The test case of calibration with vlo 3 mV above vref no longer reaches trim_n and is kept as a listed miss, and a case at 6 mV covers the trim_n path.
