Segcal model block: amplifier gain and pedestal

.include signoff_header.spice
.include signoff_netlist.spice
.include scurve_timing.inc
.param q=2f
.param cdet=200f

* front end, loaded by the latch
.include front_dc.inc

* reset held from the operating point and released twice, with the bisection's edges
Vrst rst_s 0 pwl(0 {vdd} {release_a} {vdd} {release_a+0.1n} 0 {reset_b} 0 {reset_b+0.1n} {vdd}
+ {release_b} {vdd} {release_b+0.1n} 0)
Rrst rst_s rst 1k

* detector: pad capacitance and a 10 ns pulse drawn from the pad in the second trial
Cdet pad 0 {cdet}
Idet pad 0 pulse(0 {q/10n} {pulse_b} 1n 1n 9n 1)

* No clock runs here, and a 0.5 ns step gives the gain of a 0.1 ns step within 0.01%.
.tran 0.5n {front_stop}
.save v(amp_out) v(sfp) v(sfn) v(dac_out)

.control
option numdgt=12
set wr_singlescale
set wr_vecnames
run
wrdata front.txt v(amp_out) v(sfp) v(sfn) v(dac_out)
.endc
.end
