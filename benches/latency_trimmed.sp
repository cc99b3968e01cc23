Segcal hit latency at the worst clock phase, with the bank that calibration leaves

.param cdet=200f
.param qhit=40f
.param phases=0
.param vlo_shift=0

* bench setup
.include setup.inc

* timeline
* The bench starts from its operating point and calibrates from 25 ns, which two
* searches end by about 170 ns. The first release waits tsettle for the DAC after
* busy falls, at toff + 50 ns.
.param toff=230n
.param tsettle=85n
.param cal=1
.param thr_code=4
.param trstn=10n
.param tstart=25n

* supply, references, biases and clock from the operating point, vlo moved by vlo_shift
Xvref vref bench_vref
Xbias_csa vdd ibias_csa bench_bias
Xbias_sf vdd ibias_sf bench_bias
Xclock clk bench_clock

* calibration logic
.include bridges.inc
.include cal_cosim.inc
Xlines clk cal_clk cal_rst_n cal_start thr0 thr1 thr2 thr3 thr4
+ cal_trimp0 cal_trimp1 cal_trimp2 cal_trimp3 cal_trimp4 cal_trimp5
+ cal_trimn0 cal_trimn1 cal_trimn2 cal_trimn3 cal_trimn4 cal_trimn5
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5
+ code0 code1 code2 code3 code4 calibration_lines

* amplifier reset, held through calibration; the trials move it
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

* constants for the control section
Vk_offset k_offset 0 {toff}
Vk_high k_high 0 {vdd}
Vk_phases k_phases 0 {phases}
Vk_check k_check 0 {toff+50n-tsettle}

.save v(hit) v(cal_busy) v(trimp0) v(trimp1) v(trimp2) v(trimp3) v(trimp4) v(trimp5)
+ v(trimn0) v(trimn1) v(trimn2) v(trimn3) v(trimn4) v(trimn5)

.include latency_trials.inc
.end
