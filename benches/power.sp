Segcal channel power at 100 MHz with the logic idle

.param cdet=200f

* supply ramp from zero, one ammeter a block
Vsup vdd_s 0 pwl(0 0 20n {vdd})
Rsup vdd_s vdd 0.5
Vicsa vdd vdd_csa 0
Vidac vdd vdd_dac 0
Visf vdd vdd_sf 0
Vilatch vdd vdd_latch 0

* bench references and biases, each from its own source
Vbias vbias_s 0 pwl(0 0 20n {vdd})
Ibcsa vbias_s ibias_csa 5u
Ibsf vbias_s ibias_sf 5u
Vref vref_s 0 pwl(0 0 20n 0.35)
Rref vref_s vref 1k
Vlo vlo_s 0 pwl(0 0 20n 0.35)
Rlo vlo_s vlo 50
Vhi vhi_s 0 pwl(0 0 20n 0.39)
Rhi vhi_s vhi 50

* clock, 100 MHz, first rising edge at 25 ns
Vclk clk_s 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk clk_s clk 200

* amplifier reset through calibration, released at 352 ns
Vrst rst_s 0 pwl(0 0 20n {vdd} 352n {vdd} 352.1n 0)
Rrst rst_s rst 1k

* calibration logic, threshold code 4
.param cal=1
.param thr_code=4
.param trstn=30n
.param tstart=137n
.include cal_lines.inc
.include cal_cosim.inc

* detector pad, no charge
Cdet pad 0 {cdet}

* the four blocks, wired as in the channel, each on its own ammeter
XCSA pad amp_out vref rst ibias_csa vdd_csa 0 segcal_csa
XDAC code0 code1 code2 code3 code4 vlo vhi dac_out vdd_dac 0 segcal_dac
XSF amp_out dac_out sfp sfn ibias_sf vdd_sf 0 segcal_follower
XLATCH sfp sfn clk trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd_latch 0 segcal_latch
XCW1 amp_out 0 cparasitic c=10f
XCW2 dac_out 0 cparasitic c=10f
XCW3 sfp 0 cparasitic c=8f
XCW4 sfn 0 cparasitic c=8f
Chit hit 0 5f

* 1 us window from 400 ns, after calibration and release
.tran 0.1n 1400n
.save v(vdd) v(vdd_s) v(vbias_s) v(vref_s) v(vlo_s) v(vhi_s) i(Vsup) i(Vicsa) i(Vidac) i(Visf) i(Vilatch) i(Vbias) i(Vref) i(Vlo) i(Vhi)


.control
run
let w_csa = v(vdd) * i(Vicsa)
let w_dac = v(vdd) * i(Vidac)
let w_sf = v(vdd) * i(Visf)
let w_latch = v(vdd) * i(Vilatch)
let w_sup = -v(vdd_s) * i(Vsup)
let w_refs = -v(vbias_s) * i(Vbias) - v(vref_s) * i(Vref) - v(vlo_s) * i(Vlo) - v(vhi_s) * i(Vhi)
meas tran p_csa avg w_csa from=400n to=1400n
meas tran p_dac avg w_dac from=400n to=1400n
meas tran p_sf avg w_sf from=400n to=1400n
meas tran p_latch avg w_latch from=400n to=1400n
meas tran p_sup avg w_sup from=400n to=1400n
meas tran p_refs avg w_refs from=400n to=1400n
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
