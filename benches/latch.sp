Segcal latch alone: offset, trim step and trim range at the latch input

.param cm=0.9

* supply; copy a has its own ammeter for the latch's power
Vdd vdd 0 {vdd}
Via vdd vdda 0

* clock, 100 MHz, rising edges at 5 ns and every 10 ns after, through the clock tree's 500 Ohm
Vclk clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* Five copies, each fed a differential ramp about cm through the follower's 10 kOhm output
* and its 0.4 pF load cap. A ramp runs 80 cycles; its first flagged decision gives the trip.
* The 2 mV ramps step 25 uV a cycle, the 80 mV ramps 1 mV a cycle.
* copy a: empty banks, offset
Vpa spa 0 pwl(0 {cm-0.5m} 805n {cm+0.5m})
Vna sna 0 pwl(0 {cm+0.5m} 805n {cm-0.5m})
Rpa spa inpa 10k
Rna sna inna 10k
XCPa inpa 0 cap_cmim w=16.3u l=16.3u
XCNa inna 0 cap_cmim w=16.3u l=16.3u
Rca clks clka 500
Xa inpa inna clka 0 0 0 0 0 0 0 0 0 0 0 0 hita vdda 0 segcal_latch
Cha hita 0 5f
* copy b: one unit on p
Vpb spb 0 pwl(0 {cm} 805n {cm+1m})
Vnb snb 0 pwl(0 {cm} 805n {cm-1m})
Rpb spb inpb 10k
Rnb snb innb 10k
XCPb inpb 0 cap_cmim w=16.3u l=16.3u
XCNb innb 0 cap_cmim w=16.3u l=16.3u
Rcb clks clkb 500
Xb inpb innb clkb vdd 0 0 0 0 0 0 0 0 0 0 0 hitb vdd 0 segcal_latch
Chb hitb 0 5f
* copy e: one unit on n
Vpe spe 0 pwl(0 {cm-1m} 805n {cm})
Vne sne 0 pwl(0 {cm+1m} 805n {cm})
Rpe spe inpe 10k
Rne sne inne 10k
XCPe inpe 0 cap_cmim w=16.3u l=16.3u
XCNe inne 0 cap_cmim w=16.3u l=16.3u
Rce clks clke 500
Xe inpe inne clke 0 0 0 0 0 0 vdd 0 0 0 0 0 hite vdd 0 segcal_latch
Che hite 0 5f
* copy c: full bank on p
Vpc spc 0 pwl(0 {cm} 805n {cm+40m})
Vnc snc 0 pwl(0 {cm} 805n {cm-40m})
Rpc spc inpc 10k
Rnc snc innc 10k
XCPc inpc 0 cap_cmim w=16.3u l=16.3u
XCNc innc 0 cap_cmim w=16.3u l=16.3u
Rcc clks clkc 500
Xc inpc innc clkc vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 hitc vdd 0 segcal_latch
Chc hitc 0 5f
* copy d: full bank on n
Vpd spd 0 pwl(0 {cm-40m} 805n {cm})
Vnd snd 0 pwl(0 {cm+40m} 805n {cm})
Rpd spd inpd 10k
Rnd snd innd 10k
XCPd inpd 0 cap_cmim w=16.3u l=16.3u
XCNd innd 0 cap_cmim w=16.3u l=16.3u
Rcd clks clkd 500
Xd inpd innd clkd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd hitd vdd 0 segcal_latch
Chd hitd 0 5f

.tran 50p 805n
.save v(hita) v(inpa) v(inna) v(hitb) v(inpb) v(innb) v(hite) v(inpe) v(inne) v(hitc) v(inpc) v(innc) v(hitd) v(inpd) v(innd) v(vdd) i(Via)

.control
run
meas tran vs find v(vdd) at=1n
let half = vs / 2
let ia = i(Via)
meas tran iavg avg ia from=105n to=705n
let power = iavg * vs * 1e6
echo power_uw = $&power
* the input difference at the rising edge before each copy's first flag
meas tran ta when v(hita)=$&half rise=1 from=12n
let sa = 5n + floor((ta - 5n) / 10n) * 10n
let dva = v(inpa) - v(inna)
meas tran da find dva at=$&sa
meas tran tb when v(hitb)=$&half rise=1 from=12n
let sb = 5n + floor((tb - 5n) / 10n) * 10n
let dvb = v(inpb) - v(innb)
meas tran db find dvb at=$&sb
meas tran te when v(hite)=$&half rise=1 from=12n
let se = 5n + floor((te - 5n) / 10n) * 10n
let dve = v(inpe) - v(inne)
meas tran de find dve at=$&se
meas tran tc when v(hitc)=$&half rise=1 from=12n
let sc = 5n + floor((tc - 5n) / 10n) * 10n
let dvc = v(inpc) - v(innc)
meas tran dc find dvc at=$&sc
meas tran td when v(hitd)=$&half rise=1 from=12n
let sd = 5n + floor((td - 5n) / 10n) * 10n
let dvd = v(inpd) - v(innd)
meas tran dd find dvd at=$&sd
* A copy that flags at its first decision started past its trip, and its figure would be wrong.
let clipped = 0
if sa lt 10n
  let clipped = 1
end
if sb lt 10n
  let clipped = 1
end
if se lt 10n
  let clipped = 1
end
if sc lt 10n
  let clipped = 1
end
if sd lt 10n
  let clipped = 1
end
if clipped eq 1
  echo a ramp began past its trip; no figures
  quit 1
end
let offset0 = da * 1000
let step_p = (db - da) * 1000
let step_n = (da - de) * 1000
let range_p = (dc - da) * 1000
let range_n = (da - dd) * 1000
let step = step_p
if step_n gt step_p
  let step = step_n
end
let delay = (ta - sa) * 1e9
echo offset0_mv = $&offset0
echo step_p_mv = $&step_p
echo step_n_mv = $&step_n
echo step_mv = $&step
echo range_p_mv = $&range_p
echo range_n_mv = $&range_n
echo delay_ns = $&delay
.endc
.end
