Segcal model: channel threshold by charge bisection

.include signoff_header.spice
.include signoff_netlist.spice
.include scurve_timing.inc
.include setup.inc
.param cdet=200f
.param ramp=0
.param vlo_shift=0
.param cal=1
.param thr_code=4
.param trstn=10n
.param tstart=25n

* supply, references, biases and clock from the operating point
Xvref vref bench_vref
Xbias_csa vdd ibias_csa bench_bias
Xbias_sf vdd ibias_sf bench_bias
Xclock clk bench_clock

* calibration logic and the bisection sequencer, which drives rst, the pulse and its charge
.include bridges.inc
.include scurve.inc
Xlines clk cal_clk cal_rst_n cal_start thr0 thr1 thr2 thr3 thr4
+ cal_trimp0 cal_trimp1 cal_trimp2 cal_trimp3 cal_trimp4 cal_trimp5
+ cal_trimn0 cal_trimn1 cal_trimn2 cal_trimn3 cal_trimn4 cal_trimn5
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5
+ code0 code1 code2 code3 code4 calibration_lines

* detector: pad capacitance and a 10 ns pulse of the trial charge drawn from the pad, through an ammeter
Cdet pad 0 {cdet}
Vpulse pad pulse_source 0
Bdet pulse_source 0 i=v(window)*({qbase}+{qstep}*(1*v(charge0)+2*v(charge1)+4*v(charge2)+8*v(charge3)+16*v(charge4)+32*v(charge5)+64*v(charge6)))/10n

* channel
.include channel.inc

* A relative tolerance of 1e-3 cuts the run time by a third, as in the project's channel bench.
.option reltol=1e-3

* The run stops once the sequencer flags its end; 1400 ns covers four searches and the trials.
* Keep the 0.1 ns step: at 1 ns the threshold moved from 1.83 to 1.97 fC at tt.
.tran 0.1n 1400n
.save v(hit) v(cal_busy) v(seq_rst) v(seq_sign) v(seq_done) v(charge0) v(charge1) v(charge2)
+ v(charge3) v(charge4) v(charge5) v(charge6) v(trimp0) v(trimp1) v(trimp2) v(trimp3) v(trimp4)
+ v(trimp5) v(trimn0) v(trimn1) v(trimn2) v(trimn3) v(trimn4) v(trimn5) v(code0) v(code1) v(code2)
+ v(code3) v(code4) i(vpulse)

.control
option numdgt=12
set wr_singlescale
set wr_vecnames
stop when v(seq_done) > 0.5
run
wrdata channel.txt v(hit) v(cal_busy) v(seq_rst) v(seq_sign) v(seq_done) v(charge0) v(charge1) v(charge2) v(charge3) v(charge4) v(charge5) v(charge6) v(trimp0) v(trimp1) v(trimp2) v(trimp3) v(trimp4) v(trimp5) v(trimn0) v(trimn1) v(trimn2) v(trimn3) v(trimn4) v(trimn5) v(code0) v(code1) v(code2) v(code3) v(code4) i(vpulse)
.endc
.end
