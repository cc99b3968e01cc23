Segcal channel from detector pulse to hit flag

.param cdet=200f
.param qhit=4f
.param qcal=0
.param tcal=140n

* release and reads
* Release must wait for busy to fall and the DAC to settle. tsettle is 1.5 times
* the DAC's slowest settling (54.8 ns at ss and 0 C, dac bench), and the dac_settle
* row holds the DAC to it. Two searches end at 280 ns, which the default allows,
* and a case with a longer calibration moves trel (three searches end at 350 ns,
* four at 420 ns). The reads after release and the pulse keep their phase to the
* first rising edge after trel, so set trel 3 ns before an edge as the default does.
.param trel=372n
.param tsettle=85n
.param tedge={25n+10n*ceil((trel-25n)/10n)}
* cycles at zero charge between release and the pulse; the quiet rows count 100
.param quiet=100
.param tpulse={tedge+10n*quiet-5n}
.param tstop={tpulse+125n}

* supply, references, biases and clock, ramped from zero
.include setup.inc
.param ramp=1
.param vlo_shift=0
.param cal=1
.param thr_code=4
.param trstn=30n
.param tstart=137n
Xvref vref bench_vref
Xbias_csa vdd ibias_csa bench_bias
Xbias_sf vdd ibias_sf bench_bias
Xclock clk bench_clock

* amplifier reset, held through calibration and released at trel
Vrst rst_s 0 pwl(0 0 20n {vdd} {trel} {vdd} {trel+100p} 0)
Rrst rst_s rst {rcontrol}

* calibration logic, started once the front end has settled
* The 1 pF and 0.4 pF loads of the front end take about 70 ns to charge at power-up.
.include bridges.inc
.include cal_cosim.inc
Xlines clk cal_clk cal_rst_n cal_start thr0 thr1 thr2 thr3 thr4
+ cal_trimp0 cal_trimp1 cal_trimp2 cal_trimp3 cal_trimp4 cal_trimp5
+ cal_trimn0 cal_trimn1 cal_trimn2 cal_trimn3 cal_trimn4 cal_trimn5
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5
+ code0 code1 code2 code3 code4 calibration_lines

* constants for the control section, which sees no parameters
Vk_check k_check 0 {trel-tsettle}
Vk_edge k_edge 0 {tedge}
Vk_pulse k_pulse 0 {tpulse}
Vk_quiet k_quiet 0 {quiet}

* detector: pad capacitance and a 10 ns pulse drawn from the pad
Cdet pad 0 {cdet}
Idet pad 0 pulse(0 {qhit/10n} {tpulse} 1n 1n 9n 1)

* a hit during calibration, none unless qcal is set
Ical pad 0 pulse(0 {qcal/10n} {tcal} 1n 1n 9n 1)

* channel
.include channel.inc

* A relative tolerance of 1e-3 cuts the run time by a third; see the note on bench cost.
.option reltol=1e-3

.tran 0.1n {tstop}
.save v(hit) v(cal_busy) v(xch.amp_out) v(xch.dac_out) v(trimp0) v(trimp1) v(trimp2) v(trimp3) v(trimp4) v(trimp5)
+ v(trimn0) v(trimn1) v(trimn2) v(trimn3) v(trimn4) v(trimn5) v(k_check) v(k_edge) v(k_pulse) v(k_quiet)

.control
run
let tcheck = v(k_check)[0]
let tedge = v(k_edge)[0]
let tpulse = v(k_pulse)[0]
let quiet = v(k_quiet)[0]

* stop unless calibration ended a DAC settling time before release
meas tran busy_settled find v(cal_busy) at=$&tcheck
if busy_settled gt 0.5
  echo calibration was still busy tsettle before the release, so trel must move later
  quit 1
end

* calibration result
let k = 0
let code_p = 0
let code_n = 0
let weight = 1
while k lt 6
  meas tran bp find v(trimp$&k) at=$&tcheck
  meas tran bn find v(trimn$&k) at=$&tcheck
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

* flags over the quiet cycles after release
* Each decision is read 8 ns after its rising edge, while the SR latch holds it.
let flags = 0
let k = 0
while k lt quiet
  let tread = tedge + 8n + 10n * k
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
  let tread = tpulse + 33n + 10n * k
  meas tran hk find v(hit) at=$&tread
  if hk gt 0.5
    let hits = hits + 1
  end
  let k = k + 1
end
echo hit_4fc = $&hits
let tstep = tpulse + 110n
let tbase = tpulse - 5n
meas tran amp_step find v(xch.amp_out) at=$&tstep
meas tran amp_base find v(xch.amp_out) at=$&tbase
let step_mv = (amp_step - amp_base) * 1000
echo pulse_step_mv = $&step_mv
.endc
