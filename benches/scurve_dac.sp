Segcal model block: threshold DAC step

.include signoff_header.spice
.include signoff_netlist.spice

* supplies and references
Vdd vdd 0 {vdd}
Vlo vlo_s 0 0.35
Rlo vlo_s vlo 50
Vhi vhi_s 0 0.39
Rhi vhi_s vhi 50

* code 0, then code 4 from 10 ns, each line through the logic's output resistance
Vc2 c2s 0 pwl(0 0 10n 0 10.05n {vdd})
Rc0 c0 0 500
Rc1 c1 0 500
Rc2 c2s c2 500
Rc3 c3 0 500
Rc4 c4 0 500

* DAC loaded by the follower, whose other input sits at the reset level through the amplifier's 1 kOhm
XDAC c0 c1 c2 c3 c4 vlo vhi dac_out vdd 0 segcal_dac
Vin in_s 0 0.35
Rin in_s inp 1k
Ib vdd ib 5u
XSF inp dac_out sfp sfn ib vdd 0 segcal_follower

.tran 0.2n 200n
.save v(dac_out)

.control
option numdgt=12
set wr_singlescale
set wr_vecnames
run
wrdata dac.txt v(dac_out)
.endc
.end
