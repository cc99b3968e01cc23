Segcal latch decision time near its trip with a full bank

* supply and follower bias
Vdd vdd 0 {vdd}
Ib vdd ibias 5u

* clock, 100 MHz, rising edges at 5 ns and every 10 ns after, through the clock tree's 500 Ohm
Vclk clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rc clks clk 500

* difference at the follower inputs about the reset level, set by the control section
Vdiff diff 0 0
Bp sp 0 v=0.35+0.5*v(diff)
Bn sn 0 v=0.35-0.5*v(diff)
Rp sp amp 1k
Rn sn dac 1k
XSF amp dac inp inn ibias vdd 0 segcal_follower
XCWP inp 0 cparasitic c=8f
XCWN inn 0 cparasitic c=8f

* latch with every bit of the p bank on, which slows the side that sets hit
Xlatch inp inn clk on on on on on on off off off off off off hit vdd 0 segcal_latch
Ch hit 0 5f

* trim lines through the logic's 500 Ohm
Vtrim_on trim_on 0 {vdd}
Ron trim_on on 500
Roff 0 off 500

* clear hit in every precharge
* A switch pulls hit low from 1.5 ns to 3 ns after each falling edge, while both set inputs of
* the SR latch are high, so every decision that flags is a rising edge of hit.
Vclear clear 0 pulse(0 1 11.5n 50p 50p 1.45n 10n)
Sclear hit 0 clear 0 clear_switch
.model clear_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* the follower pair, which the latch configuration does not list
.include ../cells/segcal_follower.spice

.save v(hit) v(clks) v(vdd)

* Each transient opens a plot of its own, so the values carried between them are variables.
.control

* find the trip from the first decision after the operating point
* Each decision is read 1.2 ns after the falling edge, because near the trip hit can rise
* after the edge, and before the switch clears it.
alter vdiff dc = -0.02
tran 20p 11.2n
let half = 0.5 * v(vdd)[0]
set half = "$&half"
meas tran hit_low find v(hit) at=11.2n
let low_flags = hit_low gt half
set low_flags = "$&low_flags"
alter vdiff dc = 0.12
tran 20p 11.2n
meas tran hit_high find v(hit) at=11.2n
let high_flags = hit_high gt $half
if $low_flags eq 1 or high_flags eq 0
  echo the trip of the full bank lies outside -20 to 120 mV; no figures
  quit 1
end
set low = -0.02
set high = 0.12
let trial = 0
set trial = 0
while $trial lt 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 20p 11.2n
  meas tran flag find v(hit) at=11.2n
  if flag gt $half
    set high = $middle
  else
    set low = $middle
  end
  let trial = $trial + 1
  set trial = "$&trial"
end

* refine it on the fourth decision, once the kickback at the follower outputs has settled
* The follower outputs carry the kickback of every decision, which moved the trip by about
* 0.6 mV against the first decision at ss, 85 C.
let low = $low - 0.5m
let high = $high + 1.5m
set low = "$&low"
set high = "$&high"
let trial = 0
set trial = 0
while $trial lt 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 20p 41.3n
  meas tran flag find v(hit) at=41.2n
  if flag gt $half
    set high = $middle
  else
    set low = $middle
  end
  let trial = $trial + 1
  set trial = "$&trial"
end
let trip = ($low + $high) / 2
let trip_mv = trip * 1000
echo decision_trip_mv = $&trip_mv

* time the fourth and fifth decisions 0.1 mV past the trip
let past = trip + 0.1m
alter vdiff dc = $&past
tran 20p 51.3n
meas tran t4 when v(hit)=$half rise=1 from=35n to=41.2n
meas tran t5 when v(hit)=$half rise=1 from=45n to=51.2n
let delay4 = (t4 - 35n) * 1e9
let delay5 = (t5 - 45n) * 1e9
let delay = max(delay4, delay5)
echo decision_ns = $&delay
.endc
.end
