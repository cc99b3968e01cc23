Segcal channel from detector pulse to hit flag

.param cdet=200f
.param qhit=4f
.param trel=352n
.param tpulse=1350n
.param qcal=0
.param tcal=146n

.param ramp=1
.param vlo_shift=0
.param cal=1
.param thr_code=4
.param trstn=30n
.param tstart=137n

* supply, references and clock, ramped from zero
.include supply.inc
Vref vref_s 0 pwl(0 0 20n 0.35)
Rref vref_s vref 1k

* amplifier reset, held through calibration and released at trel
Vrst rst_s 0 pwl(0 0 20n {vdd} {trel} {vdd} {trel+100p} 0)
Rrst rst_s rst 1k

* calibration logic, started once the front end has settled
* The 1 pF and 0.4 pF loads of the front end take about 70 ns to charge at power-up.
.include cal_lines.inc
.include cal_cosim.inc

* detector: pad capacitance and a 10 ns pulse drawn from the pad
Cdet pad 0 {cdet}
Idet pad 0 pulse(0 {qhit/10n} {tpulse} 1n 1n 9n 1)

* a hit during calibration, none unless qcal is set
Ical pad 0 pulse(0 {qcal/10n} {tcal} 1n 1n 9n 1)

* channel
XCH pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4 clk
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd 0 segcal_channel
.include ../cells/segcal_channel.spice

* A relative tolerance of 1e-3 cuts the run time by a third; see the note on bench cost.
.option reltol=1e-3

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
