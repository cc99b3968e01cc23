Segcal amplifier linearity from 4 to 120 fC

.param cdet=200f
.param q1=4f q2=10f q3=20f q4=40f q5=60f q6=80f q7=100f q8=120f

* front end, loaded by the latch
.include front_dc.inc

* reset released 50 ns into each 200 ns slot and raised again at 160 ns
Vrst rst_s 0 pulse({vdd} 0 50n 200p 200p 110n 200n)
Rrst rst_s rst {rcontrol}

* detector: pad capacitance and one 10 ns pulse a slot, 100 ns into it
Cdet pad 0 {cdet}
Idet pad 0 pwl(0 0
+ 100n 0 101n {q1/10n} 110n {q1/10n} 111n 0
+ 300n 0 301n {q2/10n} 310n {q2/10n} 311n 0
+ 500n 0 501n {q3/10n} 510n {q3/10n} 511n 0
+ 700n 0 701n {q4/10n} 710n {q4/10n} 711n 0
+ 900n 0 901n {q5/10n} 910n {q5/10n} 911n 0
+ 1100n 0 1101n {q6/10n} 1110n {q6/10n} 1111n 0
+ 1300n 0 1301n {q7/10n} 1310n {q7/10n} 1311n 0
+ 1500n 0 1501n {q8/10n} 1510n {q8/10n} 1511n 0
+ )

.save v(amp_out)
.tran 0.1n 1600n
.control
run

* step of each slot, from just before the pulse to 40 ns after it
meas tran b1 avg v(amp_out) from=95n to=99n
meas tran s1 find v(amp_out) at=151n
meas tran b2 avg v(amp_out) from=295n to=299n
meas tran s2 find v(amp_out) at=351n
meas tran b3 avg v(amp_out) from=495n to=499n
meas tran s3 find v(amp_out) at=551n
meas tran b4 avg v(amp_out) from=695n to=699n
meas tran s4 find v(amp_out) at=751n
meas tran b5 avg v(amp_out) from=895n to=899n
meas tran s5 find v(amp_out) at=951n
meas tran b6 avg v(amp_out) from=1095n to=1099n
meas tran s6 find v(amp_out) at=1151n
meas tran b7 avg v(amp_out) from=1295n to=1299n
meas tran s7 find v(amp_out) at=1351n
meas tran b8 avg v(amp_out) from=1495n to=1499n
meas tran s8 find v(amp_out) at=1551n

compose q values 4 10 20 40 60 80 100 120
let step = vector(8)
let step[0] = (s1 - b1) * 1000
let step[1] = (s2 - b2) * 1000
let step[2] = (s3 - b3) * 1000
let step[3] = (s4 - b4) * 1000
let step[4] = (s5 - b5) * 1000
let step[5] = (s6 - b6) * 1000
let step[6] = (s7 - b7) * 1000
let step[7] = (s8 - b8) * 1000

* deviation from the least-squares line, over the full-scale step
let qm = mean(q)
let sm = mean(step)
let slope = mean((q - qm) * (step - sm)) / mean((q - qm) * (q - qm))
let residue = step - (sm + slope * (q - qm))
let inl = vecmax(abs(residue)) / step[7] * 100
let step4 = step[0] / 4
let step120 = step[7] / 120
echo inl_pct = $&inl
echo fit_gain_mv_per_fc = $&slope
echo gain_4fc_mv_per_fc = $&step4
echo gain_120fc_mv_per_fc = $&step120
.endc
.end
