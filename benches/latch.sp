Segcal latch alone: offset, trim step and decision time at the latch input

.param cm=0.9
.param lsb=40u

* supply; copy a has its own ammeter for the latch's power
Vdd vdd 0 {vdd}
Via vdd vdda 0

* clock, 100 MHz, rising edges at 5 ns and every 10 ns after, through the clock tree's 500 Ohm
Vclk clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rcs clks search_clk 100

* search reset and start
* The start pulse covers the falling edge at 10 ns, where the searches launch.
Vrstn search_rst_n 0 pwl(0 0 2n 0 2.05n {vdd})
Vstart search_start 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
.include search.inc

* Three copies, each fed the difference its search asks for, about cm, through the
* follower's 10 kOhm output and its 0.4 pF load cap. A trial is held for 3 cycles,
* about six time constants of that source. The codes span 10.24 mV at 40 uV.
* copy a: empty banks
Bpa spa 0 v={cm}+0.5*{lsb}*v(level_a)
Bna sna 0 v={cm}-0.5*{lsb}*v(level_a)
Rpa spa inpa 10k
Rna sna inna 10k
XCPa inpa 0 cap_cmim w=16.3u l=16.3u
XCNa inna 0 cap_cmim w=16.3u l=16.3u
Rca clks clka 500
Xa inpa inna clka 0 0 0 0 0 0 0 0 0 0 0 0 hit_a vdda 0 segcal_latch
Cha hit_a 0 5f
* copy b: one unit on p
Bpb spb 0 v={cm}+0.5*{lsb}*v(level_b)
Bnb snb 0 v={cm}-0.5*{lsb}*v(level_b)
Rpb spb inpb 10k
Rnb snb innb 10k
XCPb inpb 0 cap_cmim w=16.3u l=16.3u
XCNb innb 0 cap_cmim w=16.3u l=16.3u
Rcb clks clkb 500
Xb inpb innb clkb vdd 0 0 0 0 0 0 0 0 0 0 0 hit_b vdd 0 segcal_latch
Chb hit_b 0 5f
* copy c: one unit on n
Bpc spc 0 v={cm}+0.5*{lsb}*v(level_c)
Bnc snc 0 v={cm}-0.5*{lsb}*v(level_c)
Rpc spc inpc 10k
Rnc snc innc 10k
XCPc inpc 0 cap_cmim w=16.3u l=16.3u
XCNc innc 0 cap_cmim w=16.3u l=16.3u
Rcc clks clkc 500
Xc inpc innc clkc 0 0 0 0 0 0 vdd 0 0 0 0 0 hit_c vdd 0 segcal_latch
Chc hit_c 0 5f

* constants for the control section, which sees no parameters
Vk_lsb k_lsb 0 {lsb}

* A relative tolerance of 1e-3 halves the run time; see the note on bench cost.
.option reltol=1e-3

.tran 50p 260n
.save v(hit_a) v(hit_b) v(hit_c) v(level_a) v(level_b) v(level_c) v(busy_a) v(busy_b) v(busy_c)
+ v(vdd) i(Via) v(k_lsb)

.control
run
let last = length(time) - 1
let lsb_mv = v(k_lsb)[0] * 1000

* search results; each trip is one code above the last code that did not flag
if v(busy_a)[last] + v(busy_b)[last] + v(busy_c)[last] gt 0.5
  echo a search did not finish
  quit 1
end
let code_a = floor(v(level_a)[last] + 128.5)
let code_b = floor(v(level_b)[last] + 128.5)
let code_c = floor(v(level_c)[last] + 128.5)
echo code_a = $&code_a
echo code_b = $&code_b
echo code_c = $&code_c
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
let trip_a = (code_a + 1 - 128) * lsb_mv
let trip_b = (code_b + 1 - 128) * lsb_mv
let trip_c = (code_c + 1 - 128) * lsb_mv
let step_p = trip_b - trip_a
let step_n = trip_a - trip_c
let step = step_p
if step_n gt step_p
  let step = step_n
end
echo offset0_mv = $&trip_a
echo step_p_mv = $&step_p
echo step_n_mv = $&step_n
echo step_mv = $&step

* power of copy a over the searches
meas tran vs find v(vdd) at=1n
let ia = i(Via)
meas tran iavg avg ia from=20n to=250n
* The power is printed to 1 uW and the delay to 0.1 ns, the resolution that holds
* at either tolerance of the note on bench cost.
let power = floor(iavg * vs * 1e6 + 0.5)
echo power_uw = $&power

* decision time of copy a, from a rising edge to hit through half supply
let half = vs / 2
meas tran tflag when v(hit_a)=$&half rise=1 from=12n
let edge = 5n + floor((tflag - 5n) / 10n) * 10n
let delay = floor((tflag - edge) * 1e10 + 0.5) / 10
echo delay_ns = $&delay
.endc
.end
