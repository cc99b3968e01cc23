Segcal amplifier charge gain

.param cdet=200f
.param qin=10f
.param trel=50n
.param tpulse=100n

* supplies, one ammeter a block
Vdd vdd 0 {vdd}
Vicsa vdd vdd_csa 0
Visf vdd vdd_sf 0

* bench references and biases
Vref vref_s 0 0.35
Rref vref_s vref 1k
Vlo vlo_s 0 0.35
Rlo vlo_s vlo 50
Vhi vhi_s 0 0.39
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa 5u
Ibsf vdd ibias_sf 5u

* reset held from the start, released at trel
Vrst rst_s 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
Rrst rst_s rst 1k

* threshold code 0
Vcode code_s 0 0
Rc0 code_s code0 1k
Rc1 code_s code1 1k
Rc2 code_s code2 1k
Rc3 code_s code3 1k
Rc4 code_s code4 1k

* detector: pad capacitance and a 10 ns pulse drawn from the pad
Cdet pad 0 {cdet}
Idet pad 0 pulse(0 {qin/10n} {tpulse} 1n 1n 9n 1)

* amplifier, follower pair and DAC
XCSA pad amp_out vref rst ibias_csa vdd_csa 0 segcal_csa
XDAC code0 code1 code2 code3 code4 vlo vhi dac_out vdd 0 segcal_dac
XSF amp_out dac_out sfp sfn ibias_sf vdd_sf 0 segcal_follower

* latch inputs, 10 fF each until the latch has its ports
XCLP sfp 0 cap_cmim w=2.5u l=2.5u
XCLN sfn 0 cap_cmim w=2.5u l=2.5u

* wire loads between blocks
XCW1 amp_out 0 cparasitic c=10f
XCW2 dac_out 0 cparasitic c=10f
XCW3 sfp 0 cparasitic c=8f
XCW4 sfn 0 cparasitic c=8f

.save v(amp_out) v(sfp) i(vicsa) i(visf)
.tran 0.1n 160n

* levels in reset, before the pulse and 40 ns after it
.meas tran v_reset avg v(amp_out) from=40n to=49n
.meas tran v_base avg v(amp_out) from=95n to=99n
.meas tran v_step find v(amp_out) at=151n
.meas tran i_csa avg i(vicsa) from=40n to=49n
.meas tran i_sf avg i(visf) from=40n to=49n
.meas tran v_sfp avg v(sfp) from=95n to=99n

* figures
.meas tran gain_mv_per_fc param='(v_step - v_base) / (qin * 1e12)'
.meas tran pedestal_fc param='(v_base - v_reset) * 400e-15 * 1e15'
.meas tran csa_power_uw param='i_csa * vdd * 1e6'
.meas tran follower_power_uw param='i_sf * vdd * 1e6'
.meas tran follower_headroom_mv param='(vdd - v_sfp) * 1000'
.end
