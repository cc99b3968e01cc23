Segcal latch: offset, trim step and decision time at its input, driven through the follower pair

.param lsb=40u

* supply; copy a has its own ammeter for the latch's power
.include setup.inc
Via vdd vdda 0
Xbias_a vdd ibias_a bench_bias
Xbias_b vdd ibias_b bench_bias
Xbias_c vdd ibias_c bench_bias

* clock of the searches, 100 MHz, rising edges at 5 ns and every 10 ns after, and each copy's own below
Xclock_search search_clk bench_clock first=5n

* search reset and start
* The start pulse covers the falling edge at 10 ns, where the searches launch.
Vrstn search_rst_n 0 pwl(0 0 2n 0 2.05n {vdd})
Vstart search_start 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
.include bridges.inc
.include search.inc

* Three copies, each fed the difference its search asks for about the reset level,
* at the follower inputs through the 1 kOhm of the amplifier's and the DAC's outputs.
* A trial is held for 3 cycles, about six time constants of the followers' outputs.
* The codes span 10.24 mV at 40 uV there; the trips are referred to the latch input
* by the follower pair's gain, taken from the operating point.
* copy a: empty banks
Bpa spa 0 v=0.35+0.5*{lsb}*v(level_a)
Bna sna 0 v=0.35-0.5*{lsb}*v(level_a)
Rpa spa ampa 1k
Rna sna daca 1k
XSFa ampa daca inpa inna ibias_a vdd 0 segcal_follower
XCWPa inpa 0 cparasitic c=8f
XCWNa inna 0 cparasitic c=8f
Xclock_a clka bench_clock first=5n
Xa inpa inna clka offa offa offa offa offa offa offa offa offa offa offa offa hit_a vdda 0 segcal_latch
Cha hit_a 0 5f
* copy b: one unit on p
Bpb spb 0 v=0.35+0.5*{lsb}*v(level_b)
Bnb snb 0 v=0.35-0.5*{lsb}*v(level_b)
Rpb spb ampb 1k
Rnb snb dacb 1k
XSFb ampb dacb inpb innb ibias_b vdd 0 segcal_follower
XCWPb inpb 0 cparasitic c=8f
XCWNb innb 0 cparasitic c=8f
Xclock_b clkb bench_clock first=5n
Xb inpb innb clkb onb offb offb offb offb offb offb offb offb offb offb offb hit_b vdd 0 segcal_latch
Chb hit_b 0 5f
* copy c: one unit on n
Bpc spc 0 v=0.35+0.5*{lsb}*v(level_c)
Bnc snc 0 v=0.35-0.5*{lsb}*v(level_c)
Rpc spc ampc 1k
Rnc snc dacc 1k
XSFc ampc dacc inpc innc ibias_c vdd 0 segcal_follower
XCWPc inpc 0 cparasitic c=8f
XCWNc innc 0 cparasitic c=8f
Xclock_c clkc bench_clock first=5n
Xc inpc innc clkc offc offc offc offc offc offc onc offc offc offc offc offc hit_c vdd 0 segcal_latch
Chc hit_c 0 5f

* trim lines of each copy
Xoffa offa logic_level
Xoffb offb logic_level
Xonb onb logic_level level={vdd}
Xoffc offc logic_level
Xonc onc logic_level level={vdd}

* follower pair alone at a fixed 4 mV, for its gain at the operating point
Vpg spg 0 0.352
Vng sng 0 0.348
Rpg spg ampg 1k
Rng sng dacg 1k
Xbias_g vdd ibias_g bench_bias
XSFg ampg dacg inpg inng ibias_g vdd 0 segcal_follower
XCWPg inpg 0 cparasitic c=8f
XCWNg inng 0 cparasitic c=8f

* constants for the control section, which sees no parameters
Vk_lsb k_lsb 0 {lsb}

* the follower pair, which the latch configuration does not list
.include ../cells/segcal_follower.spice

* A relative tolerance of 1e-3 halves the run time; see the note on bench cost.
.option reltol=1e-3

.tran 50p 260n
.save v(hit_a) v(hit_b) v(hit_c) v(level_a) v(level_b) v(level_c) v(busy_a) v(busy_b) v(busy_c)
+ v(vdd) i(Via) v(k_lsb) v(ampg) v(dacg) v(inpg) v(inng)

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
let follower_gain = (v(inpg)[0] - v(inng)[0]) / (v(ampg)[0] - v(dacg)[0])
echo follower_gain = $&follower_gain
if follower_gain lt 0.5 or follower_gain gt 1.1
  echo the follower pair's gain is out of its range; no figures
  quit 1
end
let trip_a = (code_a + 1 - 128) * lsb_mv * follower_gain
let trip_b = (code_b + 1 - 128) * lsb_mv * follower_gain
let trip_c = (code_c + 1 - 128) * lsb_mv * follower_gain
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
