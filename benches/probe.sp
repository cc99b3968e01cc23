Segcal probe
Vdd vdd 0 {vdd}
Ib vdd ib 5u
Vp inp 0 0.6
Vn inn 0 0.6
Rp outp vdd 100k
Rn outn vdd 100k
X1 inp inn outp outn ib vdd 0 segcal_follower
.op
.control
run
print v(outp)
.endc
