Segcal threshold DAC step and settling

* supplies and references
Vdd vdd 0 {vdd}
Vlo vlo_s 0 0.35
Rlo vlo_s vlo 50
Vhi vhi_s 0 0.39
Rhi vhi_s vhi 50

* code lines
* Codes 0, 1, 4, 31 and back to 0, 200 ns apiece, each line through the logic's output resistance.
Vc0 c0s 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd} 800n {vdd} 800.05n 0)
Vc1 c1s 0 pwl(0 0 600n 0 600.05n {vdd} 800n {vdd} 800.05n 0)
Vc2 c2s 0 pwl(0 0 400n 0 400.05n {vdd} 800n {vdd} 800.05n 0)
Vc3 c3s 0 pwl(0 0 600n 0 600.05n {vdd} 800n {vdd} 800.05n 0)
Vc4 c4s 0 pwl(0 0 600n 0 600.05n {vdd} 800n {vdd} 800.05n 0)
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k

* device under test, loaded by the follower
XDAC c0 c1 c2 c3 c4 vlo vhi dac_out vdd 0 segcal_dac
Vin in_s 0 0.35
Rin in_s inp 1k
Ib vdd ib 5u
XSF inp dac_out sfp sfn ib vdd 0 segcal_follower

.tran 0.2n 1000n
.save v(dac_out) v(vlo) v(vhi)
.control
run
meas tran v0 find v(dac_out) at=190n
meas tran v1 find v(dac_out) at=390n
meas tran v4 find v(dac_out) at=590n
meas tran v31 find v(dac_out) at=790n
meas tran vback find v(dac_out) at=990n
meas tran vref0 find v(vlo) at=190n
meas tran vtop find v(vhi) at=790n
let near4 = v4 - 1e-4
meas tran t_settle when v(dac_out)=near4 rise=1 from=400n
let settle_ns = (t_settle - 400e-9) * 1e9
let lsb = (vtop - vref0) / 32
let lsb_mv = lsb * 1000
echo dac_step_mv = $&lsb_mv
let step1 = (v1 - v0) * 1000
let step4 = (v4 - v0) * 1000
let err31 = ((v31 - v0) - 31 * lsb) / lsb
let base = (v0 - vref0) * 1000
let back = (vback - v0) * 1000
echo code1_step_mv = $&step1
echo code4_mv = $&step4
echo code31_error_lsb = $&err31
echo baseline_error_mv = $&base
echo settle_4_ns = $&settle_ns
echo return_error_mv = $&back
.endc
