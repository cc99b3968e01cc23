Segcal hit latency at the worst clock phase

.param cdet=200f
.param qhit=40f
.param tc=1.5n

* supply ramp from zero
Vsup vdd_s 0 pwl(0 0 20n {vdd})
Rsup vdd_s vdd 0.5

* bench references and biases
Vref vref_s 0 pwl(0 0 20n 0.35)
Rref vref_s vref 1k
Vlo vlo_s 0 pwl(0 0 20n 0.35)
Rlo vlo_s vlo 50
Vhi vhi_s 0 pwl(0 0 20n 0.39)
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa pwl(0 0 20n 5u)
Ibsf vdd ibias_sf pwl(0 0 20n 5u)

* clock, 100 MHz, rising edges at 25 ns and every 10 ns after
Vclk clk_s 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk clk_s clk 200

* threshold code 4 and empty banks, as the logic holds them once calibrated
Vcode2 code2_s 0 pwl(0 0 20n {vdd})
Rcode2 code2_s code2 500
Vlow low 0 0

* slots of 100 ns from 205 ns, each with an edge 10 ns in
* Slot 0 finds tc. Slots 1 and 2 cross the threshold 50 ps and 0.5 ns after their edge, slots 3 to 6 start at fixed phases.
Idet0 pad 0 pwl(0 0 218.3n 0 219.3n {qhit/10n} 228.3n {qhit/10n} 229.3n 0)
Idet1 pad 0 pwl(0 0 {315n-tc+50p} 0 {316n-tc+50p} {qhit/10n} {325n-tc+50p} {qhit/10n} {326n-tc+50p} 0)
Idet2 pad 0 pwl(0 0 {415n-tc+0.5n} 0 {416n-tc+0.5n} {qhit/10n} {425n-tc+0.5n} {qhit/10n} {426n-tc+0.5n} 0)
Idet3 pad 0 pwl(0 0 515n 0 516n {qhit/10n} 525n {qhit/10n} 526n 0)
Idet4 pad 0 pwl(0 0 617.5n 0 618.5n {qhit/10n} 627.5n {qhit/10n} 628.5n 0)
Idet5 pad 0 pwl(0 0 720n 0 721n {qhit/10n} 730n {qhit/10n} 731n 0)
Idet6 pad 0 pwl(0 0 822.5n 0 823.5n {qhit/10n} 832.5n {qhit/10n} 833.5n 0)
Cdet pad 0 {cdet}

* amplifier reset from power-up to 150 ns, then from 60 to 85 ns into each slot
Vrst rst_s 0 pwl(0 0 20n {vdd} 150n {vdd} 150.1n 0
+ 265n 0 265.1n {vdd} 290n {vdd} 290.1n 0 365n 0 365.1n {vdd} 390n {vdd} 390.1n 0
+ 465n 0 465.1n {vdd} 490n {vdd} 490.1n 0 565n 0 565.1n {vdd} 590n {vdd} 590.1n 0
+ 665n 0 665.1n {vdd} 690n {vdd} 690.1n 0 765n 0 765.1n {vdd} 790n {vdd} 790.1n 0
+ 865n 0 865.1n {vdd} 890n {vdd} 890.1n 0)
Rrst rst_s rst 1k

* channel
XCH pad vref rst ibias_csa ibias_sf vlo vhi low low code2 low low clk
+ low low low low low low low low low low low low hit vdd 0 segcal_channel
.include ../cells/segcal_channel.spice

.tran 0.05n 900n
.save v(hit) v(xch.sfp) v(xch.sfn) v(vdd)

.control
* first pass finds tc, the time from pulse start to the crossing at the latch input
run
meas tran tcross when v(xch.sfp)=v(xch.sfn) rise=1 from=218.3n
let tc_found = tcross - 218.3n
echo tc_ns = $&tc_found
alterparam tc = $&tc_found
* keep tc as a variable; vectors stay in the first run's plot
set tcv = $&tc_found
reset

* second pass: the delay of each slot, hit rising through half supply
run
meas tran vsupply find v(vdd) at=200n
let half = vsupply / 2
* one measure a slot; a slot that never flags leaves its delay unset, and the worst below fails to print
let t0 = 218.3n
meas tran thit0 when v(hit)=$&half rise=1 from=$&t0
let d0 = (thit0 - t0) * 1e9
echo delay_slot0 = $&d0
let t1 = 315n - $tcv + 50p
meas tran thit1 when v(hit)=$&half rise=1 from=$&t1
let d1 = (thit1 - t1) * 1e9
echo delay_slot1 = $&d1
let t2 = 415n - $tcv + 0.5n
meas tran thit2 when v(hit)=$&half rise=1 from=$&t2
let d2 = (thit2 - t2) * 1e9
echo delay_slot2 = $&d2
let t3 = 515n
meas tran thit3 when v(hit)=$&half rise=1 from=$&t3
let d3 = (thit3 - t3) * 1e9
echo delay_slot3 = $&d3
let t4 = 617.5n
meas tran thit4 when v(hit)=$&half rise=1 from=$&t4
let d4 = (thit4 - t4) * 1e9
echo delay_slot4 = $&d4
let t5 = 720n
meas tran thit5 when v(hit)=$&half rise=1 from=$&t5
let d5 = (thit5 - t5) * 1e9
echo delay_slot5 = $&d5
let t6 = 822.5n
meas tran thit6 when v(hit)=$&half rise=1 from=$&t6
let d6 = (thit6 - t6) * 1e9
echo delay_slot6 = $&d6
compose dall values $&d0 $&d1 $&d2 $&d3 $&d4 $&d5 $&d6
let worst = vecmax(dall)
echo delay_ns = $&worst
.endc
.end
