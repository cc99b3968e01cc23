Segcal hit latency at the worst clock phase

.param cdet=200f
.param qhit=40f
.param tpulse=80n
.param phases=0

* supply and references from their operating point
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Vref vref_s 0 0.35
Rref vref_s vref 1k
Vlo vlo_s 0 0.35
Rlo vlo_s vlo 50
Vhi vhi_s 0 0.39
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa 5u
Ibsf vdd ibias_sf 5u

* clock, 100 MHz, rising edges at 25 ns and every 10 ns after
Vclk clk_s 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk clk_s clk 200

* threshold code 4 and empty banks, as the logic holds them once calibrated
Vcode2 code2_s 0 {vdd}
Rcode2 code2_s code2 500
Vlow low 0 0

* amplifier reset released at 30 ns, 50 ns ahead of the earliest pulse
Vrst rst_s 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rrst rst_s rst 1k

* detector: one 10 ns pulse drawn from the pad at tpulse
Idet pad 0 pwl(0 0 {tpulse} 0 {tpulse+1n} {qhit/10n} {tpulse+10n} {qhit/10n} {tpulse+11n} 0)
Cdet pad 0 {cdet}

* channel
XCH pad vref rst ibias_csa ibias_sf vlo vhi low low code2 low low clk
+ low low low low low low low low low low low low hit vdd 0 segcal_channel
.include ../cells/segcal_channel.spice

* constants for the control section, which sees no parameters
Vk_phases k_phases 0 {phases}

.save v(hit) v(vdd) v(k_phases)

.control
* The latest pulse start that is still flagged at the edge at 105 ns is found by
* bisection, a run for each step. A pulse just after it is the worst case: its
* crossing misses that edge and waits a whole period for the next.
* Each run makes a new plot, so the state between runs is kept in set variables.
set lo = 80e-9
set hi = 105e-9

* check that a pulse 25 ns ahead of the edge is flagged there
alterparam tpulse = $lo
reset
tran 0.05n 120n
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran flag_early find v(hit) at=113n
if flag_early lt $half
  echo a pulse 25 ns ahead of the edge was not flagged there; no figure
  quit 1
end
set with_phases = "0"
if v(k_phases)[0] gt 0.5
  set with_phases = "1"
end

* bisect the pulse start between 80 and 105 ns, to 0.4 ns
repeat 6
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam tpulse = $mid
  reset
  tran 0.05n 115n
  meas tran flag_mid find v(hit) at=113n
  if flag_mid gt $half
    set lo = $mid
  else
    set hi = $mid
  end
end

* time the pulse that just misses the edge
* Its flag comes a period later. The figure takes the delay from the latest start
* that was still flagged, so it is at most 0.4 ns pessimistic.
alterparam tpulse = $hi
reset
tran 0.05n 130n
meas tran thit when v(hit)=$half rise=1 from=$hi
let tc_ns = (105e-9 - $lo) * 1e9
let delay_missed = (thit - $hi) * 1e9
let delay = (thit - $lo) * 1e9
echo crossing_time_ns = $&tc_ns
echo delay_missed_ns = $&delay_missed
echo delay_ns = $&delay

* pulses at four fixed phases as a cross-check, with phases=1
if $with_phases eq 1
  foreach start 80e-9 82.5e-9 85e-9 87.5e-9
    alterparam tpulse = $start
    reset
    tran 0.05n 125n
    let tphase = 0
    meas tran tphase when v(hit)=$half rise=1 from=$start
    if tphase gt 0
      let delay_phase = (tphase - $start) * 1e9
      echo delay_at_$start = $&delay_phase
    else
      echo no flag after the pulse at $start
    end
  end
end
.endc
.end
