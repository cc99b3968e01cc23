Segcal hit latency at the worst clock phase, banks empty

.param cdet=200f
.param qhit=40f
.param phases=0
.param toff=0

* supply and references from their operating point
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Vref vref_s 0 0.35
Rref vref_s vref 1k
Vlo vlo_s 0 0.35
Rlo vlo_s vlo 50
Vhi vhi_s 0 0.39
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa 5u
Ibsf vdd ibias_sf 5u

* clock, 100 MHz, rising edges at 25 ns and every 10 ns after
Vclk clk_s 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk clk_s clk 200

* threshold code 4 and empty banks, each line through the logic's 500 Ohm
Vhigh high 0 {vdd}
Vlow low 0 0
Rc0 low code0 500
Rc1 low code1 500
Rc2 high code2 500
Rc3 low code3 500
Rc4 low code4 500
Rtp0 low trimp0 500
Rtp1 low trimp1 500
Rtp2 low trimp2 500
Rtp3 low trimp3 500
Rtp4 low trimp4 500
Rtp5 low trimp5 500
Rtn0 low trimn0 500
Rtn1 low trimn1 500
Rtn2 low trimn2 500
Rtn3 low trimn3 500
Rtn4 low trimn4 500
Rtn5 low trimn5 500

* amplifier reset; the trials move it
* The 100 fF gives the line 0.1 ns edges when its source steps.
Vrst rst_s 0 {vdd}
Rrst rst_s rst 1k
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
