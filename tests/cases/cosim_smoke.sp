Segcal trim search d_cosim smoke test

.param vdd=1.2
.param offset_mv=-6
.param step_mv=1.0
.param unit_ratio={2.2/130}

.include $ROOT/benches/bridges.inc
.include $ROOT/benches/cal_cosim.inc

* Supply the clock and control lines through 1k
Vclk clk_src 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk clk_src cal_clk 1k
Vrst rst_src 0 PWL(0 0 22n 0 22.05n {vdd})
Rrst rst_src cal_rst_n 1k
Vstart start_src 0 PWL(0 0 31n 0 31.05n {vdd} 43n {vdd} 43.05n 0)
Rstart start_src cal_start 1k
Vthr thr_src 0 {vdd}
Rthr0 0 thr0 1k
Rthr1 0 thr1 1k
Rthr2 thr_src thr2 1k
Rthr3 0 thr3 1k
Rthr4 0 thr4 1k

* Stand-in comparator
* The input difference is the fixed offset less the shift of trim_p plus the
* shift of trim_n, each shift compressed as code/(1 + code Cu/C0).
Bcodep codep 0 V=u(v(cal_trimp0)-{vdd/2}) + 2*u(v(cal_trimp1)-{vdd/2}) + 4*u(v(cal_trimp2)-{vdd/2})
+ + 8*u(v(cal_trimp3)-{vdd/2}) + 16*u(v(cal_trimp4)-{vdd/2}) + 32*u(v(cal_trimp5)-{vdd/2})
Bcoden coden 0 V=u(v(cal_trimn0)-{vdd/2}) + 2*u(v(cal_trimn1)-{vdd/2}) + 4*u(v(cal_trimn2)-{vdd/2})
+ + 8*u(v(cal_trimn3)-{vdd/2}) + 16*u(v(cal_trimn4)-{vdd/2}) + 32*u(v(cal_trimn5)-{vdd/2})
Bdiff diff 0 V=1m*({offset_mv} - {step_mv}*v(codep)/(1 + {unit_ratio}*v(codep)) + {step_mv}*v(coden)/(1 + {unit_ratio}*v(coden)))

* Decide at each rising edge and hold until the next
acmp_sense [diff cal_clk] [cmp_d cmp_clk] cmp_sense
.model cmp_sense adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p
acmp_hold cmp_d cmp_clk NULL NULL cmp_q cmp_qb cmp_latch
.model cmp_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=50p fall_delay=50p
acmp_out [cmp_q] [hit] cmp_drive
.model cmp_drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
save v(cal_clk) v(cal_busy) v(cal_trimp0) v(cal_trimp1) v(cal_trimp2) v(cal_trimp3) v(cal_trimp4) v(cal_trimp5)
+ v(cal_trimn0) v(cal_trimn1) v(cal_trimn2) v(cal_trimn3) v(cal_trimn4) v(cal_trimn5)
+ v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3) v(cal_code4) v(diff)
tran 20p 200n

* Read the codes at the end of the run
let last = length(time) - 1
let half = 0.6
let trim_p = (v(cal_trimp0)[last] gt half) + 2*(v(cal_trimp1)[last] gt half) + 4*(v(cal_trimp2)[last] gt half) + 8*(v(cal_trimp3)[last] gt half) + 16*(v(cal_trimp4)[last] gt half) + 32*(v(cal_trimp5)[last] gt half)
let trim_n = (v(cal_trimn0)[last] gt half) + 2*(v(cal_trimn1)[last] gt half) + 4*(v(cal_trimn2)[last] gt half) + 8*(v(cal_trimn3)[last] gt half) + 16*(v(cal_trimn4)[last] gt half) + 32*(v(cal_trimn5)[last] gt half)
let dac_code = (v(cal_code0)[last] gt half) + 2*(v(cal_code1)[last] gt half) + 4*(v(cal_code2)[last] gt half) + 8*(v(cal_code3)[last] gt half) + 16*(v(cal_code4)[last] gt half)
let busy = v(cal_busy)[last] gt half
let residue_mv = 1000*v(diff)[last]

* Time the search from busy high to busy low
meas tran busy_rise when v(cal_busy)=0.6 rise=1
meas tran busy_fall when v(cal_busy)=0.6 fall=1
let search_cycles = (busy_fall - busy_rise) / 10n

print trim_p trim_n dac_code busy residue_mv search_cycles
.endc

.end
