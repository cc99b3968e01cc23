Segcal hit latency at the worst clock phase, with the bank that calibration leaves

.param cdet=200f
.param qhit=40f
.param vlo_shift=0
.param tpulse=330n
.param phases=0

* timeline
* The bench starts from its operating point and calibrates from 25 ns, which two
* searches end by about 170 ns. Release waits tsettle for the DAC after busy falls,
* and everything after release runs as in the bench with empty banks, toff later.
.param toff=250n
.param tsettle=85n
.param ramp=0
.param cal=1
.param thr_code=4
.param trstn=10n
.param tstart=25n

* supply, references and clock from the operating point, vlo moved by vlo_shift
.include supply.inc
Vref vref_s 0 0.35
Rref vref_s vref 1k

* calibration logic
.include cal_lines.inc
.include cal_cosim.inc

* amplifier reset held through calibration and released at toff + 30 ns
Vrst rst_s 0 pwl(0 {vdd} {toff+30n} {vdd} {toff+30.1n} 0)
Rrst rst_s rst 1k

* detector: one 10 ns pulse drawn from the pad at tpulse
Idet pad 0 pwl(0 0 {tpulse} 0 {tpulse+1n} {qhit/10n} {tpulse+10n} {qhit/10n} {tpulse+11n} 0)
Cdet pad 0 {cdet}

* channel
.include channel.inc

* constants for the control section
Vk_offset k_offset 0 {toff}
Vk_check k_check 0 {toff+30n-tsettle}
Vk_phases k_phases 0 {phases}

.save v(hit) v(vdd) v(k_phases) v(k_check) v(cal_busy) v(trimp0) v(trimp1) v(trimp2) v(trimp3) v(trimp4) v(trimp5)
+ v(trimn0) v(trimn1) v(trimn2) v(trimn3) v(trimn4) v(trimn5)

.include latency_search.inc
.end
