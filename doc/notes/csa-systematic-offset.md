# Charge amplifier: systematic offset after the large-signal repair

**Seen.** After the sinks were raised to six units and given their own bias (see "Charge amplifier: large hits"), the chain's offset without calibration at tt moved from -0.4 mV to about -2.5 mV, referred to amp_out. `signoff sim signoff/segcal.toml trim --corner tt --samples 0 --at vlo_shift=5m,6m --at cal=1,0` (2026-12-24) gave 2.5 mV at vlo_shift 5 mV and 3.5 mV at 6 mV with cal=0, and calibration then ended on trim_n 3 and 4 with residues of 0.25 and 0.55 mV. With vlo 3 mV above vref, calibration now ends with both banks empty and a residue of 0.5 mV, less than one trim step, where it used to load trim_n.

**Cause.** Not established. The run above separates the amplifier from the DAC's change only by size: the DAC's string draws about 7 uA through the bench's 50 Ohm reference, which moves dac_out by about 0.35 mV, so most of the shift comes from the amplifier in reset. The folding nodes are set differently on the two sides (fold1 by the booster at the drop of XRBN, fold2 by XMC2 from vbnc), and with the sinks at 28 uA a small difference in their drain voltages gives a larger difference in current, which the input pair must take up. This has not been checked with the operating points of the two sides.

`make mc CORNER=ss VDD=1.08 SEEDS=40 JOBS=3` of 2026-12-24 shows the same shift at the slow corner: the untrimmed offset has a mean of -1.85 mV at 0 C and -2.69 mV at 85 C, with a sigma of 5.90 and 6.02 mV (5.4 to 5.5 mV with the earlier amplifier) and a worst of -17.5 mV against a trim range of 32.3 mV. After trim the sigma is 0.38 mV and the worst 0.75 mV, as before.

**Fix.** None yet. Calibration removes the offset, which takes about 2.5 mV of the 30 mV that the trim range must cover each way. The offset row and make mc run with it. The test case of calibration with vlo 3 mV above vref no longer reaches trim_n and is kept as a listed miss, and a case at 6 mV covers the trim_n path.
