Segcal trimmed offset at the amplifier output

.param cdet=200f
.param cal=1
.param vlo_shift=0
.param span=3m
.param ramp_step=0.1m

* supply ramp from zero
Vsup vdd_s 0 pwl(0 0 20n {vdd})
Rsup vdd_s vdd 0.5

* vref steps to the ramp's start after calibration, then rises one ramp step a cycle
* Calibration ends near 220 ns. The ramp starts at 250 ns, so its decisions fall at 255 ns and every 10 ns after.
Vref vref_s 0 pwl(0 0 20n 0.35 230n 0.35 231n {0.35-span} 250n {0.35-span} {250n+2*span/ramp_step*10n} {0.35+span})
Rref vref_s vref 1k
Vlo vlo_s 0 pwl(0 0 20n {0.35+vlo_shift})
Rlo vlo_s vlo 50
Vhi vhi_s 0 pwl(0 0 20n {0.39+vlo_shift})
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa pwl(0 0 20n 5u)
Ibsf vdd ibias_sf pwl(0 0 20n 5u)

* clock, 100 MHz, first rising edge at 25 ns
Vclk clk_s 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk clk_s clk 200
Rclk_cal clk cal_clk 100

* amplifier held in reset throughout
Vrst rst_s 0 pwl(0 0 20n {vdd})
Rrst rst_s rst 1k

* logic reset and start; cal=0 holds start low, so the banks stay empty
* Start waits for the front end, whose 1 pF and 0.4 pF loads take about 70 ns to charge at power-up.
Vrstn rstn_s 0 pwl(0 0 30n 0 30.05n {vdd})
Rrstn rstn_s cal_rst_n 1k
Vstart start_s 0 pwl(0 0 137n 0 137.05n {cal*vdd} 147n {cal*vdd} 147.05n 0)
Rstart start_s cal_start 1k
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
Vthr4 thr4 0 0

* detector pad, no charge
Cdet pad 0 {cdet}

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

.tran 0.1n {260n+2*span/ramp_step*10n}
.save v(hit) v(vref) v(trimp0) v(trimp1) v(trimp2) v(trimp3) v(trimp4) v(trimp5)
+ v(trimn0) v(trimn1) v(trimn2) v(trimn3) v(trimn4) v(trimn5)

.control
run

* calibration result
meas tran vref_cal find v(vref) at=200n
let k = 0
let code_p = 0
let code_n = 0
let weight = 1
while k lt 6
  meas tran bp find v(trimp$&k) at=240n
  meas tran bn find v(trimn$&k) at=240n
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

* first flagged decision of the ramp
* A decision taken at edge t is read at t + 8 ns. With no flag in the ramp the figure is one step past its end.
let tend = time[length(time) - 1]
let k = 0
let found = 0
let offset = 0
while found eq 0
  let tedge = 255n + 10n * k
  let tread = tedge + 8n
  if tread gt tend
    meas tran vlast find v(vref) at=$&tedge
    let offset = (vlast - vref_cal) * 1000 + 0.1
    let found = 1
    echo no flag before the ramp ended
  else
    meas tran hk find v(hit) at=$&tread
    if hk gt 0.5
      meas tran vtrip find v(vref) at=$&tedge
      let offset = (vtrip - vref_cal) * 1000
      let found = 1
    end
  end
  let k = k + 1
end
echo offset_mv = $&offset
.endc
