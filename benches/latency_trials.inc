* Segcal hit latency: pulse phase bisected in one run

* Trial k starts at toff + 100 ns * k with the amplifier in reset. It releases the
* amplifier 50 ns in, starts a 10 ns pulse tpulse in, reads the flag 8 ns after the
* edge 105 ns in, and puts the amplifier back in reset at 114 ns, 36 ns ahead of the
* next release. The trial that times its flag keeps the amplifier released until
* 125 ns, after the flag of the next edge. The calibration logic runs in d_cosim, which cannot be restarted, so
* the trials run in one transient that pauses at each event, the control section
* moving the reset and pulse sources between pauses.
* The latest pulse start that is still flagged at the edge is found to 0.4 ns, for
* crossing times of 2.5 to 15 ns. A pulse
* just after it is the worst case: its crossing misses that edge and waits a whole
* period for the next. With phases=1, four more trials start the pulse at fixed
* phases 80 to 87.5 ns in, as a cross-check.
.control
let toff = @vk_offset[dc]
let vhigh = @vk_high[dc]
let half = vhigh / 2
let period = 100n
let lo = 90n
let hi = 102.5n
let trials = 7
let total = trials
if @vk_phases[dc] gt 0.5
  let total = trials + 4
end
let tend = toff + period * (total - 1) + 130n
let tfirst = toff + 20n
stop when time = $&tfirst
tran 0.05n $&tend
if length(time) lt 2
  echo the run did not reach the first trial; no figure
  quit 1
end

* check the calibration, where the bench holds the logic
let tcheck = @vk_check[dc]
if tcheck gt 0
  meas tran busy_settled find v(cal_busy) at=$&tcheck
  if busy_settled gt 0.5
    echo calibration was still busy tsettle before the release, so toff must move later
    quit 1
  end
  let code_p = 0
  let code_n = 0
  let weight = 1
  let k = 0
  while k lt 6
    let last = length(time) - 1
    if v(trimp$&k)[last] gt half
      let code_p = code_p + weight
    end
    if v(trimn$&k)[last] gt half
      let code_n = code_n + weight
    end
    let weight = weight * 2
    let k = k + 1
  end
  echo trim_p_code = $&code_p
  echo trim_n_code = $&code_n
end

* trial 0 checks that a pulse 15 ns ahead of the edge is flagged there; trials 1 to 5
* bisect; trial 6 times the pulse that just misses the edge
let trial = 0
let start = 0
while trial lt total
  let base = toff + period * trial
  let tpulse = lo
  if trial gt 0
    let tpulse = (lo + hi) / 2
  end
  if trial eq trials - 1
    let tpulse = hi
  end
  if trial ge trials
    let tpulse = 80n + 2.5n * (trial - trials)
  end
  let start = base + tpulse
  let t_release = base + 50n
  let t_off = start + 10n
  let t_read = base + 113n
  let t_reset = base + 114n
  if trial ge trials - 1
    let t_reset = base + 125n
  end

  * release
  stop when time = $&t_release
  resume
  alter vrst dc = 0

  * pulse
  stop when time = $&start
  resume
  alter vwin dc = 1
  stop when time = $&t_off
  resume
  alter vwin dc = 0

  * read the edge's decision, then reset
  stop when time = $&t_read
  resume
  let last = length(time) - 1
  let flag = v(hit)[last]
  if trial eq 0
    if flag lt half
      echo a pulse 15 ns ahead of the edge was not flagged there; no figure
      quit 1
    end
  end
  if trial gt 0
    if trial lt trials - 1
      if flag gt half
        let lo = tpulse
      else
        let hi = tpulse
      end
    end
  end
  stop when time = $&t_reset
  resume
  alter vrst dc = $&vhigh

  * time the flag of the pulse that just misses the edge
  * The figure takes the delay from the latest start that was still flagged, so it is
  * at most 0.4 ns pessimistic.
  if trial eq trials - 1
    let thit = 0
    meas tran thit when v(hit)=$&half rise=1 from=$&start to=$&t_reset
    if thit le 0
      echo the pulse just after the edge gave no flag before the reset; no figure
      quit 1
    end
    let tnext = base + 115n
    if thit lt tnext
      echo a pulse 2.5 ns ahead of the edge was flagged there, so the crossing is faster than the window; no figure
      quit 1
    end
    let tc_ns = (105n - lo) * 1e9
    let delay_missed = (thit - start) * 1e9
    let delay = (thit - start + hi - lo) * 1e9
    echo crossing_time_ns = $&tc_ns
    echo delay_missed_ns = $&delay_missed
    echo delay_ns = $&delay
  end
  if trial ge trials
    let tphase = 0
    meas tran tphase when v(hit)=$&half rise=1 from=$&start to=$&t_reset
    let phase_ns = tpulse * 1e9 - 80
    if tphase gt 0
      let delay_phase = (tphase - start) * 1e9
      echo delay at phase $&phase_ns ns: $&delay_phase ns
    else
      echo no flag after the pulse at phase $&phase_ns ns
    end
  end
  let trial = trial + 1
end
.endc
