Segcal trim range referred to the amplifier output

.param zero_lsb=50u
.param range_lsb=0.25m

* supply, references and clock from the operating point
.include setup.inc
Xclock clk bench_clock
Xclock_search search_clk bench_clock

* search reset and start
* The start pulse covers the falling edge at 30 ns, where the searches launch.
Vrstn search_rst_n 0 pwl(0 0 2n 0 2.05n {vdd})
Vstart search_start 0 pwl(0 0 26n 0 26.05n {vdd} 36n {vdd} 36.05n 0)
.include bridges.inc
.include search.inc

* vref of each channel from its search code, through 1 kOhm
* Channel a searches 0.35 V +-6.4 mV at 50 uV. Channels b and c search 64 mV
* above and below 0.35 V at 0.25 mV, where a full bank moves the trip.
Bref_a ref_s_a 0 v=0.35+{zero_lsb}*v(level_a)
Bref_b ref_s_b 0 v=0.35+{range_lsb}*(v(level_b)+128)
Bref_c ref_s_c 0 v=0.35+{range_lsb}*(v(level_c)-128)
Rref_a ref_s_a vref_a {rvref}
Rref_b ref_s_b vref_b {rvref}
Rref_c ref_s_c vref_c {rvref}

* amplifiers held in reset, so that each output follows its vref as in calibration
Vrst rst_s 0 {vdd}
Rrst rst_s rst {rcontrol}
XCSA_a pad_a amp_a vref_a rst ibias_csa_a vdd 0 segcal_csa
XCSA_b pad_b amp_b vref_b rst ibias_csa_b vdd 0 segcal_csa
XCSA_c pad_c amp_c vref_c rst ibias_csa_c vdd 0 segcal_csa
Cdet_a pad_a 0 200f
Cdet_b pad_b 0 200f
Cdet_c pad_c 0 200f
XCWA_a amp_a 0 cparasitic c=10f
XCWA_b amp_b 0 cparasitic c=10f
XCWA_c amp_c 0 cparasitic c=10f

* trim lines: empty, trim_p full, trim_n full
Vzero zero 0 0
Xone one logic_level level={vdd}

* threshold DAC at code 0, shared by the three follower pairs, whose gates are all its load
XDAC zero zero zero zero zero vlo vhi dac_out vdd 0 segcal_dac

* three channels from the amplifier output on, one for each code
XSF_a amp_a dac_out sfp_a sfn_a ibias_a vdd 0 segcal_follower
XLATCH_a sfp_a sfn_a clk zero zero zero zero zero zero zero zero zero zero zero zero hit_a vdd 0 segcal_latch
XCWP_a sfp_a 0 cparasitic c=8f
XCWN_a sfn_a 0 cparasitic c=8f
Chit_a hit_a 0 5f
XSF_b amp_b dac_out sfp_b sfn_b ibias_b vdd 0 segcal_follower
XLATCH_b sfp_b sfn_b clk one one one one one one zero zero zero zero zero zero hit_b vdd 0 segcal_latch
XCWP_b sfp_b 0 cparasitic c=8f
XCWN_b sfn_b 0 cparasitic c=8f
Chit_b hit_b 0 5f
XSF_c amp_c dac_out sfp_c sfn_c ibias_c vdd 0 segcal_follower
XLATCH_c sfp_c sfn_c clk zero zero zero zero zero zero one one one one one one hit_c vdd 0 segcal_latch
XCWP_c sfp_c 0 cparasitic c=8f
XCWN_c sfn_c 0 cparasitic c=8f
Chit_c hit_c 0 5f

* each amplifier and follower pair on its own 5 uA
Xbias_a vdd ibias_a bench_bias
Xbias_b vdd ibias_b bench_bias
Xbias_c vdd ibias_c bench_bias
Xbias_csa_a vdd ibias_csa_a bench_bias
Xbias_csa_b vdd ibias_csa_b bench_bias
Xbias_csa_c vdd ibias_csa_c bench_bias

* constants for the control section, which sees no parameters
Vk_zero k_zero 0 {zero_lsb}
Vk_range k_range 0 {range_lsb}

* A relative tolerance of 1e-3 halves the run time; see the note on bench cost.
.option reltol=1e-3

.tran 0.1n 280n
.save v(hit_a) v(hit_b) v(hit_c) v(level_a) v(level_b) v(level_c) v(busy_a) v(busy_b) v(busy_c) v(k_zero) v(k_range)

.control
run
let last = length(time) - 1

* search results; each trip is one code above the last code that did not flag
if v(busy_a)[last] + v(busy_b)[last] + v(busy_c)[last] gt 0.5
  echo a search did not finish
  quit 1
end
let code_a = floor(v(level_a)[last] + 128.5)
let code_b = floor(v(level_b)[last] + 128.5)
let code_c = floor(v(level_c)[last] + 128.5)
echo code_zero = $&code_a
echo code_p = $&code_b
echo code_n = $&code_c
let clipped = 0
if code_a eq 0 or code_a eq 255
  let clipped = 1
end
if code_b eq 0 or code_b eq 255
  let clipped = 1
end
if code_c eq 0 or code_c eq 255
  let clipped = 1
end
if clipped eq 1
  echo a trip lies outside the span of its search; no figures
  quit 1
end
let trip0 = (code_a + 1 - 128) * v(k_zero)[0] * 1000
let trip1 = (code_b + 1) * v(k_range)[0] * 1000
let trip2 = (code_c + 1 - 256) * v(k_range)[0] * 1000
let range_p = trip1 - trip0
let range_n = trip0 - trip2
let least = range_p
if range_n lt range_p
  let least = range_n
end
echo trip_zero_mv = $&trip0
echo range_p_mv = $&range_p
echo range_n_mv = $&range_n
echo range_mv = $&least
.endc
.end
