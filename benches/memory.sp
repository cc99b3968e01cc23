Segcal latch decision memory at a fixed input just past the trip

.param vin=0

* supply and references, steady from the operating point on
.include setup.inc
Xbias vdd ibias bench_bias

* amplifier held in reset, so that its output follows vref, vin from the threshold
Xvref vref bench_vref level={0.35+vin}
Vrst rst_s 0 {vdd}
Rrst rst_s rst {rcontrol}
Xbias_csa vdd ibias_csa bench_bias
Cdet pad 0 200f
XCSA pad amp_out vref rst ibias_csa vdd 0 segcal_csa
XCWA amp_out 0 cparasitic c=10f

* clock, 100 MHz, low at the operating point, rising edges at 5 ns and every 10 ns after
Xclock clk bench_clock first=5n

* follower pair and latch with empty banks, the DAC at code 0
Vzero zero 0 0
XDAC zero zero zero zero zero vlo vhi dac_out vdd 0 segcal_dac
XSF amp_out dac_out sfp sfn ibias vdd 0 segcal_follower
XLATCH sfp sfn clk zero zero zero zero zero zero zero zero zero zero zero zero hit vdd 0 segcal_latch
XCWP sfp 0 cparasitic c=8f
XCWN sfn 0 cparasitic c=8f
Chit hit 0 5f

* output latch set low from the operating point
* Left to itself, the drawn latch's SR latch can sit halfway until the first decision, and
* a decision taken from there is not one that the clocked channel ever makes.
.ic v(hit)=0

* constants for the control section
Vk_vdd k_vdd 0 {vdd}

.save v(hit)

.control
let hold_step = 0.1m
let decisions = 16
let vsupply = @vk_vdd[dc]
let high = 0.8 * vsupply
let low = 0.2 * vsupply

* find the trip by bisection on the sixth decision of each try
* Each try starts from the operating point and clocks six decisions at its input, so that
* the followers carry the steady kickback of a running clock, which moves the trip of the
* drawn latch by about 0.1 mV from its trip at rest. The decision taken at 55 ns is read
* at 63 ns.
let lower = -4m
let upper = 4m
let flagged_once = 0
let missed_once = 0
let k = 0
while k lt 8
  let middle = (lower + upper) / 2
  alterparam vin = $&middle
  reset
  tran 0.1n 63n
  let level = -10
  meas tran level find v(hit) at=63n
  if level lt -5
    echo the decision at vin = $&middle could not be read
    quit 1
  end
  if level gt high
    let upper = middle
    let flagged_once = 1
  else
    if level lt low
      let lower = middle
      let missed_once = 1
    else
      echo the decision at vin = $&middle did not resolve, hit at $&level V
      quit 1
    end
  end
  destroy all
  let k = k + 1
end
if flagged_once * missed_once eq 0
  echo the trip lies outside -4 to 4 mV
  quit 1
end
let trip = upper
let trip_mv = trip * 1000
echo trip_mv = $&trip_mv

* hold the input one trim ramp step past the trip
let hold = trip + hold_step
alterparam vin = $&hold
reset
let tstop = 5n + 10n * (decisions - 1) + 8n
tran 0.1n $&tstop

* count flags and alternations, each decision read 8 ns after its edge
let flagged = 0
let alternations = 0
let previous = -1
let k = 0
while k lt decisions
  let tread = 13n + 10n * k
  let level = -10
  meas tran level find v(hit) at=$&tread
  if level lt -5
    echo decision $&k could not be read
    quit 1
  end
  let decision = -1
  if level gt high
    let decision = 1
    let flagged = flagged + 1
  end
  if level lt low
    let decision = 0
  end
  if decision lt 0
    echo decision $&k did not resolve, hit at $&level V
    quit 1
  end
  if previous ge 0
    if decision ne previous
      let alternations = alternations + 1
    end
  end
  let previous = decision
  let k = k + 1
end
echo decisions = $&decisions
echo flagged = $&flagged
echo alternations = $&alternations
.endc
.end
