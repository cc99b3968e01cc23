Segcal channel power at 100 MHz with the logic idle

.param cdet=200f

* supply ramp from zero, one ammeter a block
.include setup.inc
.param ramp=1
Vicsa vdd vdd_csa 0
Vidac vdd vdd_dac 0
Visf vdd vdd_sf 0
Vilatch vdd vdd_latch 0

* bench references and biases, the biases from their own source
Vbias vbias_s 0 pwl(0 0 20n {vdd})
Xbias_csa vbias_s ibias_csa bench_bias ramped=0
Xbias_sf vbias_s ibias_sf bench_bias ramped=0
Xvref vref bench_vref

* clock
Xclock clk bench_clock

* amplifier reset through calibration, released at 352 ns
Vrst rst_s 0 pwl(0 0 20n {vdd} 352n {vdd} 352.1n 0)
Rrst rst_s rst {rcontrol}

* calibration logic, threshold code 4
.param cal=1
.param thr_code=4
.param trstn=30n
.param tstart=137n
.include bridges.inc
.include cal_cosim.inc
Xlines clk cal_clk cal_rst_n cal_start thr0 thr1 thr2 thr3 thr4
+ cal_trimp0 cal_trimp1 cal_trimp2 cal_trimp3 cal_trimp4 cal_trimp5
+ cal_trimn0 cal_trimn1 cal_trimn2 cal_trimn3 cal_trimn4 cal_trimn5
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5
+ code0 code1 code2 code3 code4 calibration_lines

* detector pad, no charge
Cdet pad 0 {cdet}

* the channel's blocks, each on its own ammeter
XFRONT pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4
+ amp_out dac_out sfp sfn vdd_csa vdd_dac vdd_sf 0 segcal_front
.include ../cells/segcal_front.spice
XLATCH sfp sfn clk trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd_latch 0 segcal_latch
Chit hit 0 5f

* 400 ns window from 400 ns, after calibration and release
* The channel is periodic there, and a 1 us window gave the same total within 0.001 uW.
.tran 0.1n 800n
.save v(vdd) v(vdd_s) v(vbias_s) v(xvref.vref_s) v(vlo_s) v(vhi_s) i(Vsup) i(Vicsa) i(Vidac) i(Visf) i(Vilatch) i(Vbias) i(v.xvref.vref) i(Vlo) i(Vhi)


.control
run
let w_csa = v(vdd) * i(Vicsa)
let w_dac = v(vdd) * i(Vidac)
let w_sf = v(vdd) * i(Visf)
let w_latch = v(vdd) * i(Vilatch)
let w_sup = -v(vdd_s) * i(Vsup)
let w_refs = -v(vbias_s) * i(Vbias) - v(xvref.vref_s) * i(v.xvref.vref) - v(vlo_s) * i(Vlo) - v(vhi_s) * i(Vhi)
meas tran p_csa avg w_csa from=400n to=800n
meas tran p_dac avg w_dac from=400n to=800n
meas tran p_sf avg w_sf from=400n to=800n
meas tran p_latch avg w_latch from=400n to=800n
meas tran p_sup avg w_sup from=400n to=800n
meas tran p_refs avg w_refs from=400n to=800n
let total = (p_sup + p_refs) * 1e6
let csa = p_csa * 1e6
let dac = p_dac * 1e6
let sf = p_sf * 1e6
let latch = p_latch * 1e6
let refs = p_refs * 1e6
echo power_uw = $&total
echo power_csa_uw = $&csa
echo power_follower_uw = $&sf
echo power_dac_uw = $&dac
echo power_latch_uw = $&latch
echo power_references_uw = $&refs
.endc
