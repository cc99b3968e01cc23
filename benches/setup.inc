* Segcal bench setup

* source impedances
* The clock reaches every latch through 200 Ohm, the value on which the channel, offset and
* latency rows were signed off. Every trim and code line is driven through 500 Ohm, the
* logic's output resistance that most decks already used.
.param rsupply=0.5
.param rreference=50
.param rvref=1k
.param rclock=200
.param rlogic=500
.param rcontrol=1k

* defaults, which a deck may set again
.param ramp=0
.param vlo_shift=0
.param cal=1
.param thr_code=4
.param trstn=10n
.param tstart=25n

* supply, ramped from zero when ramp is 1
Vsup vdd_s 0 pwl(0 {vdd*(1-ramp)} 20n {vdd})
Rsup vdd_s vdd {rsupply}

* DAC references, moved together by vlo_shift
Vlo vlo_s 0 pwl(0 {(0.35+vlo_shift)*(1-ramp)} 20n {0.35+vlo_shift})
Rlo vlo_s vlo {rreference}
Vhi vhi_s 0 pwl(0 {(0.39+vlo_shift)*(1-ramp)} 20n {0.39+vlo_shift})
Rhi vhi_s vhi {rreference}

* amplifier reference
.subckt bench_vref vref params: level=0.35
Vref vref_s 0 pwl(0 {level*(1-ramp)} 20n {level})
Rref vref_s vref {rvref}
.ends bench_vref

* bias current, drawn from the given node and ramped with the supply unless ramped is 0
.subckt bench_bias source ibias params: current=5u ramped=1
Ib source ibias pwl(0 {current*(1-ramp*ramped)} 20n {current})
.ends bench_bias

* clock, 100 MHz, held low until its first rising edge
.subckt bench_clock clk params: first=25n
Vclk clk_s 0 pulse(0 {vdd} {first} 50p 50p 4.95n 10n)
Rclk clk_s clk {rclock}
.ends bench_clock

* logic line held at a fixed level
.subckt logic_level line params: level=0
Vline line_s 0 {level}
Rline line_s line {rlogic}
.ends logic_level

* calibration logic lines
* The bridges draw no current, so cal_clk is clk itself. cal=0 holds start low, so the banks stay empty.
.subckt calibration_lines clk cal_clk cal_rst_n cal_start thr0 thr1 thr2 thr3 thr4
+ cal_trimp0 cal_trimp1 cal_trimp2 cal_trimp3 cal_trimp4 cal_trimp5
+ cal_trimn0 cal_trimn1 cal_trimn2 cal_trimn3 cal_trimn4 cal_trimn5
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5
+ code0 code1 code2 code3 code4
Rclk clk cal_clk 100
Vrstn rstn_s 0 pwl(0 0 {trstn} 0 {trstn+50p} {vdd})
Rrstn rstn_s cal_rst_n {rcontrol}
Vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+50p} {cal*vdd} {tstart+10n} {cal*vdd} {tstart+10.05n} 0)
Rstart start_s cal_start {rcontrol}

* threshold code
Vthr0 thr0_s 0 {vdd*(floor(thr_code/1)-2*floor(thr_code/2))}
Vthr1 thr1_s 0 {vdd*(floor(thr_code/2)-2*floor(thr_code/4))}
Vthr2 thr2_s 0 {vdd*(floor(thr_code/4)-2*floor(thr_code/8))}
Vthr3 thr3_s 0 {vdd*(floor(thr_code/8)-2*floor(thr_code/16))}
Vthr4 thr4_s 0 {vdd*(floor(thr_code/16)-2*floor(thr_code/32))}
Rthr0 thr0_s thr0 {rcontrol}
Rthr1 thr1_s thr1 {rcontrol}
Rthr2 thr2_s thr2 {rcontrol}
Rthr3 thr3_s thr3 {rcontrol}
Rthr4 thr4_s thr4 {rcontrol}

* logic outputs
Rtp0 cal_trimp0 trimp0 {rlogic}
Rtp1 cal_trimp1 trimp1 {rlogic}
Rtp2 cal_trimp2 trimp2 {rlogic}
Rtp3 cal_trimp3 trimp3 {rlogic}
Rtp4 cal_trimp4 trimp4 {rlogic}
Rtp5 cal_trimp5 trimp5 {rlogic}
Rtn0 cal_trimn0 trimn0 {rlogic}
Rtn1 cal_trimn1 trimn1 {rlogic}
Rtn2 cal_trimn2 trimn2 {rlogic}
Rtn3 cal_trimn3 trimn3 {rlogic}
Rtn4 cal_trimn4 trimn4 {rlogic}
Rtn5 cal_trimn5 trimn5 {rlogic}
Rc0 cal_code0 code0 {rlogic}
Rc1 cal_code1 code1 {rlogic}
Rc2 cal_code2 code2 {rlogic}
Rc3 cal_code3 code3 {rlogic}
Rc4 cal_code4 code4 {rlogic}
.ends calibration_lines
