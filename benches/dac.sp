Segcal threshold DAC step and settling

* supply and references
.include setup.inc

* code lines
* Codes 0, 31, 0, 25, 1 and 4, 200 ns apiece, each line through the logic's output resistance.
* The step from 0 to 25 stands for the mid-scale codes, where the string's resistance is largest.
Vc0 c0s 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd} 1000n {vdd} 1000.05n 0)
Vc1 c1s 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0)
Vc2 c2s 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 1000n 0 1000.05n {vdd})
Vc3 c3s 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd} 800n {vdd} 800.05n 0)
Vc4 c4s 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd} 800n {vdd} 800.05n 0)
Rc0 c0s c0 {rlogic}
Rc1 c1s c1 {rlogic}
Rc2 c2s c2 {rlogic}
Rc3 c3s c3 {rlogic}
Rc4 c4s c4 {rlogic}

* device under test, loaded by the follower
XDAC c0 c1 c2 c3 c4 vlo vhi dac_out vdd 0 segcal_dac
Vin in_s 0 0.35
Rin in_s inp 1k
Xbias vdd ib bench_bias
XSF inp dac_out sfp sfn ib vdd 0 segcal_follower

.tran 0.2n 1200n
.save v(dac_out) v(vlo) v(vhi)
.control
run

* read each code 10 ns before the next step
meas tran v0 find v(dac_out) at=190n
meas tran v31 find v(dac_out) at=390n
meas tran vback find v(dac_out) at=590n
meas tran v25 find v(dac_out) at=790n
meas tran v1 find v(dac_out) at=990n
meas tran v4 find v(dac_out) at=1190n
meas tran vref0 find v(vlo) at=190n
meas tran vtop find v(vhi) at=390n

* time each step's last exit from 0.1 mV of its final value
* The last crossing is taken, so that a switch glitch or a ringing tail counts against the step.
let error_up = abs(v(dac_out) - v31)
let error_down = abs(v(dac_out) - vback)
let error_mid = abs(v(dac_out) - v25)
let error_small = abs(v(dac_out) - v4)
meas tran t_up when error_up=1e-4 fall=last from=200n to=390n
meas tran t_down when error_down=1e-4 fall=last from=400n to=590n
meas tran t_mid when error_mid=1e-4 fall=last from=600n to=790n
meas tran t_small when error_small=1e-4 fall=last from=1000n to=1190n
let settle_up = (t_up - 200e-9) * 1e9
let settle_down = (t_down - 400e-9) * 1e9
let settle_mid = (t_mid - 600e-9) * 1e9
let settle_small = (t_small - 1000e-9) * 1e9
let settle_worst = max(max(settle_up, settle_mid), max(settle_down, settle_small))
echo settle_0_31_ns = $&settle_up
echo settle_31_0_ns = $&settle_down
echo settle_0_25_ns = $&settle_mid
echo settle_1_4_ns = $&settle_small
echo settle_ns = $&settle_worst

* wait before release over the slowest step
let wait_ratio = 85 / settle_worst
echo wait_ratio = $&wait_ratio

* static levels
let lsb = (vtop - vref0) / 32
let lsb_mv = lsb * 1000
let step1 = (v1 - v0) * 1000
let step4 = (v4 - v0) * 1000
let err31 = ((v31 - v0) - 31 * lsb) / lsb
let base = (v0 - vref0) * 1000
let back = (vback - v0) * 1000
echo dac_step_mv = $&lsb_mv
echo code1_step_mv = $&step1
echo code4_mv = $&step4
echo code31_error_lsb = $&err31
echo baseline_error_mv = $&base
echo return_error_mv = $&back
.endc
