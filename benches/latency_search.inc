* Segcal hit latency: bisection of the pulse phase

.control
* The latest pulse start that is still flagged at the edge at toff + 105 ns is found
* by bisection, a run for each step. A pulse just after it is the worst case: its
* crossing misses that edge and waits a whole period for the next.
* Each run makes a new plot, so the state between runs is kept in set variables.
let toff = @vk_offset[dc]
let lo = toff + 80n
let hi = toff + 105n
let edge = toff + 105n
let early_read = toff + 113n
let early_stop = toff + 120n
let mid_stop = toff + 115n
let last_stop = toff + 130n
set lo = "$&lo"
set hi = "$&hi"
set edge = "$&edge"
set early_read = "$&early_read"
set early_stop = "$&early_stop"
set mid_stop = "$&mid_stop"
set last_stop = "$&last_stop"

* check that a pulse 25 ns ahead of the edge is flagged there
alterparam tpulse = $lo
reset
tran 0.05n $early_stop
let half = v(vdd)[0] / 2
set half = "$&half"
let tcheck = v(k_check)[0]
if tcheck gt 0
  meas tran busy_settled find v(cal_busy) at=$&tcheck
  if busy_settled gt 0.5
    echo calibration was still busy tsettle before the release, so toff must move later
    quit 1
  end
  let k = 0
  let code_p = 0
  let code_n = 0
  let weight = 1
  while k lt 6
    meas tran bp find v(trimp$&k) at=$early_read
    meas tran bn find v(trimn$&k) at=$early_read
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
end
meas tran flag_early find v(hit) at=$early_read
if flag_early lt $half
  echo a pulse 25 ns ahead of the edge was not flagged there; no figure
  quit 1
end
set with_phases = "0"
if v(k_phases)[0] gt 0.5
  set with_phases = "1"
end

* bisect the pulse start over the 25 ns before the edge, to 0.4 ns
repeat 6
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam tpulse = $mid
  reset
  tran 0.05n $mid_stop
  meas tran flag_mid find v(hit) at=$early_read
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
tran 0.05n $last_stop
meas tran thit when v(hit)=$half rise=1 from=$hi
let tc_ns = ($edge - $lo) * 1e9
let delay_missed = (thit - $hi) * 1e9
let delay = (thit - $lo) * 1e9
echo crossing_time_ns = $&tc_ns
echo delay_missed_ns = $&delay_missed
echo delay_ns = $&delay

* pulses at four fixed phases as a cross-check, with phases=1
if $with_phases eq 1
  foreach phase 0 2.5 5 7.5
    let start = toff + 80n + $phase * 1n
    set start = "$&start"
    alterparam tpulse = $start
    reset
    tran 0.05n $last_stop
    let tphase = 0
    meas tran tphase when v(hit)=$half rise=1 from=$start
    if tphase gt 0
      let delay_phase = (tphase - $start) * 1e9
      echo delay_at_$phase = $&delay_phase
    else
      echo no flag after the pulse at $start
    end
  end
end
.endc
