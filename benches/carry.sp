Segcal latch: carries of the trim banks, driven through the follower pair

.param lsb=20u

* The carry into bit k of a bank is the trip at code 2^k less the trip at
* code 2^k - 1, in unit steps of that bank (the trip at code 1 less the trip
* at code 0), for k = 1 to 5, with the other bank empty. Copy p takes the
* codes on its p bank and copy n on its n bank, one search after the other.
* The searches run at the follower inputs; a carry in unit steps is the same
* there as at the latch input.

.include setup.inc
Xbias_p vdd ibias_p bench_bias
Xbias_n vdd ibias_n bench_bias

* clock of the searches, 100 MHz, rising edges at 5 ns and every 10 ns after, and each copy's own below
Xclock_search search_clk bench_clock first=5n

* search reset and start
* The start pulse covers the falling edge at 10 ns, where the searches launch.
Vrstn search_rst_n 0 pwl(0 0 2n 0 2.05n {vdd})
Vstart search_start 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)

* sense the clock, reset, start and both hit lines at half supply
.include bridges.inc
acarry_sense [search_clk search_rst_n search_start hit_p hit_n]
+ [carry_d_clk carry_d_rst_n carry_d_start carry_d_hit_p carry_d_hit_n]
+ bridge_sense

* run the searches of both copies in one Icarus instance (31 output lines)
acarry_logic [carry_d_clk carry_d_rst_n carry_d_start carry_d_hit_p carry_d_hit_n]
+ [trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ lp_d0 lp_d1 lp_d2 lp_d3 lp_d4 lp_d5 lp_d6 lp_d7 lp_d8 lp_d9 lp_d10 lp_d11
+ ln_d0 ln_d1 ln_d2 ln_d3 ln_d4 ln_d5 ln_d6 ln_d7 ln_d8 ln_d9 ln_d10 ln_d11 busy_d]
+ carry_logic

* trim code onto the latch's own trim drivers
acarry_trim [trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5]
+ [trim_s0 trim_s1 trim_s2 trim_s3 trim_s4 trim_s5] bridge_drive
Rt0 trim_s0 trim0 {rlogic}
Rt1 trim_s1 trim1 {rlogic}
Rt2 trim_s2 trim2 {rlogic}
Rt3 trim_s3 trim3 {rlogic}
Rt4 trim_s4 trim4 {rlogic}
Rt5 trim_s5 trim5 {rlogic}

* levels as 0 or 1 for the bench's own sources
acarry_level [lp_d0 lp_d1 lp_d2 lp_d3 lp_d4 lp_d5 lp_d6 lp_d7 lp_d8 lp_d9 lp_d10 lp_d11
+ ln_d0 ln_d1 ln_d2 ln_d3 ln_d4 ln_d5 ln_d6 ln_d7 ln_d8 ln_d9 ln_d10 ln_d11 busy_d]
+ [lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 busy] bridge_level

* levels in codes, two's complement
Blevel_p level_p 0 v=v(lp0)+2*v(lp1)+4*v(lp2)+8*v(lp3)+16*v(lp4)+32*v(lp5)+64*v(lp6)+128*v(lp7)
+ +256*v(lp8)+512*v(lp9)+1024*v(lp10)-2048*v(lp11)
Blevel_n level_n 0 v=v(ln0)+2*v(ln1)+4*v(ln2)+8*v(ln3)+16*v(ln4)+32*v(ln5)+64*v(ln6)+128*v(ln7)
+ +256*v(ln8)+512*v(ln9)+1024*v(ln10)-2048*v(ln11)

* Two copies, each fed the difference its search asks for about the reset level,
* at the follower inputs through the 1 kOhm of the amplifier's and the DAC's outputs.
* copy p: the code on the p bank
Bpp spp 0 v=0.35+0.5*{lsb}*v(level_p)
Bnp snp 0 v=0.35-0.5*{lsb}*v(level_p)
Rpp spp ampp 1k
Rnp snp dacp 1k
XSFp ampp dacp inpp innp ibias_p vdd 0 segcal_follower
XCWPp inpp 0 cparasitic c=8f
XCWNp innp 0 cparasitic c=8f
Xclock_p clkp bench_clock first=5n
Xp inpp innp clkp trim0 trim1 trim2 trim3 trim4 trim5 0 0 0 0 0 0 hit_p vdd 0 segcal_latch
Chp hit_p 0 5f
* copy n: the code on the n bank
Bpn spn 0 v=0.35+0.5*{lsb}*v(level_n)
Bnn snn 0 v=0.35-0.5*{lsb}*v(level_n)
Rpn spn ampn 1k
Rnn snn dacn 1k
XSFn ampn dacn inpn innn ibias_n vdd 0 segcal_follower
XCWPn inpn 0 cparasitic c=8f
XCWNn innn 0 cparasitic c=8f
Xclock_n clkn bench_clock first=5n
Xn inpn innn clkn 0 0 0 0 0 0 trim0 trim1 trim2 trim3 trim4 trim5 hit_n vdd 0 segcal_latch
Chn hit_n 0 5f

* constants for the control section, which sees no parameters
Vk_lsb k_lsb 0 {lsb}

* the follower pair, which the latch configuration does not list
.include ../cells/segcal_follower.spice

* A relative tolerance of 1e-3 halves the run time; see the note on bench cost.
.option reltol=1e-3

.tran 50p 3000n
.save v(level_p) v(level_n) v(busy) v(k_lsb)

.control
* stop once the last search has reported
* Busy is low for one period between searches and stays low after the last, so a check
* that finds it low over the 15 ns before it ends the run. Eleven searches end at about
* 1540 ns, later when a search is repeated further out.
let tcheck = 1550n
stop when time = $&tcheck
run
let busy_recent = 1
while busy_recent gt 0.5
  let tfrom = tcheck - 15n
  meas tran busy_recent max v(busy) from=$&tfrom to=$&tcheck
  if busy_recent gt 0.5
    if tcheck gt 2900n
      echo the searches did not end by 2900 ns
      quit 1
    end
    let tcheck = tcheck + 20n
    stop when time = $&tcheck
    resume
  end
end
let lsb_mv = v(k_lsb)[0] * 1000
compose codes values 0 1 2 3 4 7 8 15 16 31 32

* Each search ends with one period in which busy is low and the levels hold
* its trip in codes; a search that still clipped reports -2048.
let trips_p = vector(11)
let trips_n = vector(11)
let k = 0
while k lt 11
  let edge = k + 1
  meas tran tend when v(busy)=0.5 fall=$&edge from=20n
  let tread = tend + 5n
  meas tran code_p find v(level_p) at=$&tread
  meas tran code_n find v(level_n) at=$&tread
  if code_p lt -2000 or code_n lt -2000
    echo search $&k clipped
    quit 1
  end
  let trips_p[k] = floor(code_p + 0.5) * lsb_mv
  let trips_n[k] = floor(code_n + 0.5) * lsb_mv
  let code = codes[k]
  let trip = trips_p[k]
  echo trip_p$&code = $&trip
  let trip = trips_n[k]
  echo trip_n$&code = $&trip
  let k = k + 1
end

* unit steps, then the carry into each bit of each bank in unit steps
let unit_p = trips_p[1] - trips_p[0]
let unit_n = trips_n[1] - trips_n[0]
echo unit_p_mv = $&unit_p
echo unit_n_mv = $&unit_n
if abs(unit_p) lt 0.5 * lsb_mv or abs(unit_n) lt 0.5 * lsb_mv
  echo a unit step is below the resolution; no carries
  quit 1
end
let carry_max = -100
let k = 1
while k le 5
  let carry = (trips_p[2 * k] - trips_p[2 * k - 1]) / unit_p
  echo carry_p$&k = $&carry
  if carry gt carry_max
    let carry_max = carry
  end
  let carry = (trips_n[2 * k] - trips_n[2 * k - 1]) / unit_n
  echo carry_n$&k = $&carry
  if carry gt carry_max
    let carry_max = carry
  end
  let k = k + 1
end
echo carry_max = $&carry_max
.endc
.end
