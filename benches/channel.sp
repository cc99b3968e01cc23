Segcal channel from detector pulse to hit flag

.param cdet=200f
.param qhit=4f
.param trel=352n
.param tpulse=1350n
.param qcal=0
.param tcal=146n

* supply ramp from zero
Vsup vdd_s 0 pwl(0 0 20n {vdd})
Rsup vdd_s vdd 0.5

* bench references and biases, ramped with the supply
Vref vref_s 0 pwl(0 0 20n 0.35)
Rref vref_s vref 1k
Vlo vlo_s 0 pwl(0 0 20n 0.35)
Rlo vlo_s vlo 50
Vhi vhi_s 0 pwl(0 0 20n 0.39)
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa pwl(0 0 20n 5u)
Ibsf vdd ibias_sf pwl(0 0 20n 5u)

* clock, 100 MHz, first rising edge at 25 ns
Vclk clk_s 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk clk_s clk 200
Rclk_cal clk cal_clk 100

* amplifier reset, held through calibration and released at trel
Vrst rst_s 0 pwl(0 0 20n {vdd} {trel} {vdd} {trel+100p} 0)
Rrst rst_s rst 1k

* logic reset, start and threshold code 4
* Start waits for the front end, whose 1 pF and 0.4 pF loads take about 70 ns to charge at power-up.
Vrstn rstn_s 0 pwl(0 0 30n 0 30.05n {vdd})
Rrstn rstn_s cal_rst_n 1k
Vstart start_s 0 pwl(0 0 137n 0 137.05n {vdd} 147n {vdd} 147.05n 0)
Rstart start_s cal_start 1k
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2_s 0 {vdd}
Rthr2 thr2_s thr2 1k
Vthr3 thr3 0 0
Vthr4 thr4 0 0

* detector: pad capacitance and a 10 ns pulse drawn from the pad
Cdet pad 0 {cdet}
Idet pad 0 pulse(0 {qhit/10n} {tpulse} 1n 1n 9n 1)

* a hit during calibration, none unless qcal is set
Ical pad 0 pulse(0 {qcal/10n} {tcal} 1n 1n 9n 1)

* calibration logic
.include cal_cosim.inc

* logic outputs through their drive resistance
Rtp0 cal_trimp0 trimp0 500
Rtp1 cal_trimp1 trimp1 500
Rtp2 cal_trimp2 trimp2 500
Rtp3 cal_trimp3 trimp3 500
Rtp4 cal_trimp4 trimp4 500
Rtp5 cal_trimp5 trimp5 500
Rtn0 cal_trimn0 trimn0 500
Rtn1 cal_trimn1 trimn1 500
Rtn2 cal_trimn2 trimn2 500
Rtn3 cal_trimn3 trimn3 500
Rtn4 cal_trimn4 trimn4 500
Rtn5 cal_trimn5 trimn5 500
Rc0 cal_code0 code0 500
Rc1 cal_code1 code1 500
Rc2 cal_code2 code2 500
Rc3 cal_code3 code3 500
Rc4 cal_code4 code4 500

* channel
XCH pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4 clk
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd 0 segcal_channel
.include ../cells/segcal_channel.spice

.tran 0.1n 1475n
.save v(hit) v(cal_busy) v(xch.amp_out) v(xch.dac_out) v(trimp0) v(trimp1) v(trimp2) v(trimp3) v(trimp4) v(trimp5)
+ v(trimn0) v(trimn1) v(trimn2) v(trimn3) v(trimn4) v(trimn5)

.control
run

* calibration result
meas tran busy_end find v(cal_busy) at=350n
let k = 0
let code_p = 0
let code_n = 0
let weight = 1
while k lt 6
  meas tran bp find v(trimp$&k) at=340n
  meas tran bn find v(trimn$&k) at=340n
  if bp gt 0.5
    let code_p = code_p + weight
  end
  if bn gt 0.5
    let code_n = code_n + weight
  end
  let weight = weight * 2
  let k = k + 1
end
echo trim_p_code = $&code_p
echo trim_n_code = $&code_n

* flags over 100 quiet cycles after release
* Each decision is read 8 ns after its rising edge, while the SR latch holds it.
let flags = 0
let k = 0
while k lt 100
  let tread = 363n + 10n * k
  meas tran hk find v(hit) at=$&tread
  if hk gt 0.5
    let flags = flags + 1
  end
  let k = k + 1
end
echo false_flags = $&flags

* ten decisions from 20 ns after the pulse
let hits = 0
let k = 0
while k lt 10
  let tread = 1383n + 10n * k
  meas tran hk find v(hit) at=$&tread
  if hk gt 0.5
    let hits = hits + 1
  end
  let k = k + 1
end
echo hit_4fc = $&hits
meas tran amp_step find v(xch.amp_out) at=1460n
meas tran amp_base find v(xch.amp_out) at=1345n
let step_mv = (amp_step - amp_base) * 1000
echo pulse_step_mv = $&step_mv
.endc
