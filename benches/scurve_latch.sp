Segcal model block: trim step and bank law, referred to the amplifier output

.include signoff_header.spice
.include signoff_netlist.spice
.include scurve_timing.inc

* supply and bias
Vdd vdd 0 {vdd}
Ibsf vdd ibias_sf 5u

* clock, 100 MHz, rising edges at 5 ns and every 10 ns after, through the clock tree's 500 Ohm
Vclk clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rcs clks search_clk 100
Rcl clks clk 500

* search reset, and one start for each trim code
* Each start pulse covers the falling edge at which its search launches.
Vrstn search_rst_n 0 pwl(0 0 2n 0 2.05n {vdd})
Vstart search_start 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0
+ 226n 0 226.05n {vdd} 236n {vdd} 236.05n 0 446n 0 446.05n {vdd} 456n {vdd} 456.05n 0)
.include scurve_latch.inc

* Difference from the search code about the reset level, at the follower inputs through
* the 1 kOhm of the amplifier's and the DAC's outputs; scale and centre change for the
* full-code search.
Vscale scale 0 pwl(0 {lsb_one} 442n {lsb_one} 442.05n {lsb_full})
Vcentre centre 0 pwl(0 {centre_one} 442n {centre_one} 442.05n {centre_full})
Bp sp 0 v=0.35+0.5*(v(centre)+v(scale)*v(level))
Bn sn 0 v=0.35-0.5*(v(centre)+v(scale)*v(level))
Rp sp amp_out 1k
Rn sn dac_out 1k

* follower pair, then the latch, as in the channel
XSF amp_out dac_out sfp sfn ibias_sf vdd 0 segcal_follower
XCW3 sfp 0 cparasitic c=8f
XCW4 sfn 0 cparasitic c=8f

* bank p: empty, then one unit, then full code, each line through the logic's 500 Ohm
Vunit unit_s 0 pwl(0 0 222n 0 222.05n {vdd})
Vrest rest_s 0 pwl(0 0 442n 0 442.05n {vdd})
Rt0 unit_s trimp0 500
Rt1 rest_s trimp1 500
Rt2 rest_s trimp2 500
Rt3 rest_s trimp3 500
Rt4 rest_s trimp4 500
Rt5 rest_s trimp5 500

* latch, bank n empty
XLATCH sfp sfn clk trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 0 0 0 0 0 0 hit vdd 0 segcal_latch
Chit hit 0 5f

* A relative tolerance of 1e-3 halves the run time, as in the project's latch bench.
.option reltol=1e-3

* Keep the 50 ps step: at 0.5 ns the trim step moved by up to 0.1 mV at ff.
.tran 50p 665n
.save v(hit) v(search_busy) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(sfp) v(sfn) v(amp_out) v(dac_out)

.control
option numdgt=12
set wr_singlescale
set wr_vecnames
run
wrdata latch.txt v(hit) v(search_busy) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(sfp) v(sfn) v(amp_out) v(dac_out)
.endc
.end
