Segcal hit latency at the worst clock phase, banks empty

.param cdet=200f
.param qhit=40f
.param phases=0
.param toff=0

* supply, references, biases and clock from the operating point
.include setup.inc
Xvref vref bench_vref
Xbias_csa vdd ibias_csa bench_bias
Xbias_sf vdd ibias_sf bench_bias
Xclock clk bench_clock

* threshold code 4 and empty banks
Xcode0 code0 logic_level
Xcode1 code1 logic_level
Xcode2 code2 logic_level level={vdd}
Xcode3 code3 logic_level
Xcode4 code4 logic_level
Xtrimp0 trimp0 logic_level
Xtrimp1 trimp1 logic_level
Xtrimp2 trimp2 logic_level
Xtrimp3 trimp3 logic_level
Xtrimp4 trimp4 logic_level
Xtrimp5 trimp5 logic_level
Xtrimn0 trimn0 logic_level
Xtrimn1 trimn1 logic_level
Xtrimn2 trimn2 logic_level
Xtrimn3 trimn3 logic_level
Xtrimn4 trimn4 logic_level
Xtrimn5 trimn5 logic_level

* amplifier reset; the trials move it
* The 100 fF gives the line 0.1 ns edges when its source steps.
Vrst rst_s 0 {vdd}
Rrst rst_s rst {rcontrol}
Crst rst 0 100f

* detector: pad capacitance and 10 ns pulses drawn from the pad while the trials set win
* The window's 1 ns time constant gives the pulse its edges and keeps its charge.
Vwin win_s 0 0
Rwin win_s win 1k
Cwin win 0 1p
Bdet pad 0 i={qhit/10n}*v(win)
Cdet pad 0 {cdet}

* channel
.include channel.inc

* A relative tolerance of 1e-3 cuts the run time; see the note on bench cost.
.option reltol=1e-3

* constants for the control section; no calibration to check
Vk_offset k_offset 0 {toff}
Vk_high k_high 0 {vdd}
Vk_phases k_phases 0 {phases}
Vk_check k_check 0 0

.save v(hit)

.include latency_trials.inc
.end
