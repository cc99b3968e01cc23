Segcal trimmed offset at the amplifier output

.include setup.inc
.param cdet=200f
.param cal=1
.param untrimmed=0
.param vlo_shift=0
.param fine_lsb=50u
.param coarse_lsb=0.5m
.param ramp=0
.param thr_code=0
.param trstn=10n
.param qcal=0
.param tcal=30n

* timeline
* The bench starts from its operating point. With untrimmed=1 the search runs
* first at the coarse step with one more period a trial, 24 cycles in all.
* Calibration launches at the falling edge inside its start pulse and takes two
* to four searches of 70 ns. The logic starts the fine search in the cycle after
* busy falls, and the run stops when that search ends, so tstop only bounds a
* calibration of four searches. With cal=0 the fine search starts at tfine.
.param tstart={25n+untrimmed*250n}
.param tfine={tstart+90n}
.param tstop={tstart+480n}

* supply, references, biases, clock and logic lines
Xbias_csa vdd ibias_csa bench_bias
Xbias_sf vdd ibias_sf bench_bias
Xclock clk bench_clock
.include bridges.inc
.include trim_cosim.inc
Xlines clk cal_clk cal_rst_n cal_start thr0 thr1 thr2 thr3 thr4
+ cal_trimp0 cal_trimp1 cal_trimp2 cal_trimp3 cal_trimp4 cal_trimp5
+ cal_trimn0 cal_trimn1 cal_trimn2 cal_trimn3 cal_trimn4 cal_trimn5
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5
+ code0 code1 code2 code3 code4 calibration_lines

* search start, coarse, and fine without calibration
Vsearch search_start 0 pwl(0 0 26n 0 26.05n {untrimmed*vdd} 36n {untrimmed*vdd} 36.05n 0
+ {tfine} 0 {tfine+50p} {(1-cal)*vdd} {tfine+10n} {(1-cal)*vdd} {tfine+10.05n} 0)
Vslow search_slow 0 pwl(0 {untrimmed*vdd} {tstart} {untrimmed*vdd} {tstart+50p} 0)
Vscale scale 0 pwl(0 {coarse_lsb} {tstart} {coarse_lsb} {tstart+50p} {fine_lsb})

* vref from the search code, code 128 at 0.35 V
* The code counts only while the search runs, so calibration sees 0.35 V.
Bref vref_s 0 v=0.35 + v(scale)*v(search_busy)
+ *(v(search0)+2*v(search1)+4*v(search2)+8*v(search3)+16*v(search4)+32*v(search5)+64*v(search6)+128*v(search7)-128)
Rref vref_s vref {rvref}

* constants for the control section, which sees no parameters
Vk_fine k_fine 0 {fine_lsb}
Vk_coarse k_coarse 0 {coarse_lsb}
Vk_start k_start 0 {tstart}
Vk_untrimmed k_untrimmed 0 {untrimmed}

* amplifier held in reset throughout
Vrst rst_s 0 {vdd}
Rrst rst_s rst {rcontrol}

* detector pad, with a hit during calibration only when qcal is set
Cdet pad 0 {cdet}
Ical pad 0 pulse(0 {qcal/10n} {tcal} 1n 1n 9n 1)

* channel
.include channel.inc

* A relative tolerance of 1e-3 halves the run time; see the note on bench cost.
.option reltol=1e-3

.tran 0.1n {tstop}
.save v(hit) v(vref) v(search_busy) v(search_done) v(k_fine) v(k_coarse) v(k_start) v(k_untrimmed)
+ v(search0) v(search1) v(search2) v(search3) v(search4) v(search5) v(search6) v(search7)
+ v(trimp0) v(trimp1) v(trimp2) v(trimp3) v(trimp4) v(trimp5)
+ v(trimn0) v(trimn1) v(trimn2) v(trimn3) v(trimn4) v(trimn5)

.control
* Stop when the fine search is done. ngspice reports a stop condition met during run
* or tran with the line "doAnalyses: Too many iterations without convergence" (and one
* met after resume with "pause requested", as the latency decks show), so the line is
* harmless here, and the points up to the stop are complete. The same deck run to
* tstop without the stop, at tt on 2026-12-23, gave the same trim codes, trip code and
* offset, and no such line.
stop when v(search_done) gt 0.9
run
let last = length(time) - 1

* calibration result
let code_p = 0
let code_n = 0
let weight = 1
let k = 0
while k lt 6
  let bp = v(trimp$&k)[last]
  let bn = v(trimn$&k)[last]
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

* search results
* A search ends on the largest code that did not flag, so the trip is one code above it.
* The code holds after busy falls, so the coarse result is read as calibration starts.
* The run stops on the edge of done, while bit 0 may still move, so each bit is read against half its swing.
if v(search_done)[last] lt 0.5
  echo the fine search did not finish by tstop
  quit 1
end
let fine = 0
let weight = 1
let k = 0
while k lt 8
  let fine = fine + weight * (v(search$&k)[last] gt 0.5)
  let weight = weight * 2
  let k = k + 1
end
echo trip_code = $&fine
if fine eq 255
  echo no flag up to the top of the span
end
if fine eq 0
  echo the trip lies at or below the bottom of the span
end
let offset = (fine + 1 - 128) * v(k_fine)[0] * 1000
echo offset_mv = $&offset
if v(k_untrimmed)[0] gt 0.5
  let tread = v(k_start)[0]
  let coarse = 0
  let weight = 1
  let k = 0
  while k lt 8
    meas tran bit find v(search$&k) at=$&tread
    let coarse = coarse + weight * (bit gt 0.5)
    let weight = weight * 2
    let k = k + 1
  end
  meas tran busy_coarse find v(search_busy) at=$&tread
  if busy_coarse gt 0.5
    echo the coarse search did not finish
    quit 1
  end
  if coarse eq 255
    echo no untrimmed flag up to the top of the coarse span
  end
  if coarse eq 0
    echo the untrimmed trip lies at or below the bottom of the coarse span
  end
  let untrimmed_mv = (coarse + 1 - 128) * v(k_coarse)[0] * 1000
  echo offset_untrimmed_mv = $&untrimmed_mv
end
.endc
.end
