Segcal trim range referred to the amplifier output

.param span=60m
.param ramp_step=1m

* supply and references
Vsup vdd_s 0 pwl(0 0 20n {vdd})
Rsup vdd_s vdd 0.5
Vlo vlo_s 0 pwl(0 0 20n 0.35)
Rlo vlo_s vlo 50
Vhi vhi_s 0 pwl(0 0 20n 0.39)
Rhi vhi_s vhi 50

* amplifier output stand-in, a ramp of one step a cycle across the span
* The followers and the DAC settle for 180 ns after the supply. Decisions fall at 205 ns
* and every 10 ns after, one ramp step apart.
Vamp amp_s 0 pwl(0 0 20n {0.35-span} 200n {0.35-span} {200n+2*span/ramp_step*10n} {0.35+span})
Ramp amp_s amp_out 1k

* clock, 100 MHz, first rising edge at 25 ns
Vclk clk_s 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk clk_s clk 200

* trim lines: empty, trim_p full, trim_n full
Vzero zero 0 0
Vone one_s 0 pwl(0 0 20n {vdd})
Rone one_s one 500

* three channels from the amplifier output on, one for each code
XDAC_zero zero zero zero zero zero vlo vhi dac_zero vdd 0 segcal_dac
XSF_zero amp_out dac_zero sfp_zero sfn_zero ibias_zero vdd 0 segcal_follower
XLATCH_zero sfp_zero sfn_zero clk zero zero zero zero zero zero zero zero zero zero zero zero hit_zero vdd 0 segcal_latch
XCWP_zero sfp_zero 0 cparasitic c=8f
XCWN_zero sfn_zero 0 cparasitic c=8f
Chit_zero hit_zero 0 5f
XDAC_p zero zero zero zero zero vlo vhi dac_p vdd 0 segcal_dac
XSF_p amp_out dac_p sfp_p sfn_p ibias_p vdd 0 segcal_follower
XLATCH_p sfp_p sfn_p clk one one one one one one zero zero zero zero zero zero hit_p vdd 0 segcal_latch
XCWP_p sfp_p 0 cparasitic c=8f
XCWN_p sfn_p 0 cparasitic c=8f
Chit_p hit_p 0 5f
XDAC_n zero zero zero zero zero vlo vhi dac_n vdd 0 segcal_dac
XSF_n amp_out dac_n sfp_n sfn_n ibias_n vdd 0 segcal_follower
XLATCH_n sfp_n sfn_n clk zero zero zero zero zero zero one one one one one one hit_n vdd 0 segcal_latch
XCWP_n sfp_n 0 cparasitic c=8f
XCWN_n sfn_n 0 cparasitic c=8f
Chit_n hit_n 0 5f

* each follower pair on its own 5 uA
Ib_zero vdd ibias_zero pwl(0 0 20n 5u)
Ib_p vdd ibias_p pwl(0 0 20n 5u)
Ib_n vdd ibias_n pwl(0 0 20n 5u)

.tran 0.1n {210n+2*span/ramp_step*10n}
.save v(amp_out) v(hit_zero) v(hit_p) v(hit_n)

.control
run

* first flagged decision of each channel
* A decision taken at the rising edge t is read at t + 8 ns; the amplifier output at t
* is the trip level. A channel is armed by its first low read and trips at its first high
* read after that. A channel that is never armed began past its trip, and one that never
* trips did not reach it; either leaves its trip unset and the figures below unprinted.
let tend = time[length(time) - 1]
let trip0 = 0
let trip1 = 0
let trip2 = 0
let f0 = 0
let f1 = 0
let f2 = 0
let k = 0
let tedge = 205n
while tedge + 8n lt tend
  let tread = tedge + 8n
  meas tran va find v(amp_out) at=$&tedge
  meas tran h0 find v(hit_zero) at=$&tread
  meas tran h1 find v(hit_p) at=$&tread
  meas tran h2 find v(hit_n) at=$&tread
  if f0 eq 0
    if h0 lt 0.5
      let f0 = 1
    end
  else
    if f0 eq 1
      if h0 gt 0.5
        let trip0 = va
        let f0 = 2
      end
    end
  end
  if f1 eq 0
    if h1 lt 0.5
      let f1 = 1
    end
  else
    if f1 eq 1
      if h1 gt 0.5
        let trip1 = va
        let f1 = 2
      end
    end
  end
  if f2 eq 0
    if h2 lt 0.5
      let f2 = 1
    end
  else
    if f2 eq 1
      if h2 gt 0.5
        let trip2 = va
        let f2 = 2
      end
    end
  end
  let k = k + 1
  let tedge = 205n + 10n * k
end
if f0 * f1 * f2 eq 8
  let offset0 = (trip0 - 0.35) * 1000
  let range_p = (trip1 - trip0) * 1000
  let range_n = (trip0 - trip2) * 1000
  let least = range_p
  if range_n lt range_p
    let least = range_n
  end
  echo trip_zero_mv = $&offset0
  echo range_p_mv = $&range_p
  echo range_n_mv = $&range_n
  echo range_mv = $&least
else
  echo a channel was not armed or did not trip: states zero $&f0, trim_p $&f1, trim_n $&f2
  quit 1
end
.endc
.end
