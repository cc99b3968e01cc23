* Segcal front end at its operating point

* supplies, one ammeter a block
Vdd vdd 0 {vdd}
Vicsa vdd vdd_csa 0
Visf vdd vdd_sf 0

* bench references and biases
Vref vref_s 0 0.35
Rref vref_s vref 1k
Vlo vlo_s 0 0.35
Rlo vlo_s vlo 50
Vhi vhi_s 0 0.39
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa 5u
Ibsf vdd ibias_sf 5u

* threshold code 0
Vcode code_s 0 0
Rc0 code_s code0 1k
Rc1 code_s code1 1k
Rc2 code_s code2 1k
Rc3 code_s code3 1k
Rc4 code_s code4 1k

* amplifier, follower pair and DAC
XCSA pad amp_out vref rst ibias_csa vdd_csa 0 segcal_csa
XDAC code0 code1 code2 code3 code4 vlo vhi dac_out vdd 0 segcal_dac
XSF amp_out dac_out sfp sfn ibias_sf vdd_sf 0 segcal_follower

* latch as the followers' load, clock held low and banks empty
XLATCH sfp sfn 0 0 0 0 0 0 0 0 0 0 0 0 0 hit_idle vdd 0 segcal_latch
Chit hit_idle 0 5f

* wire loads between blocks
XCW1 amp_out 0 cparasitic c=10f
XCW2 dac_out 0 cparasitic c=10f
XCW3 sfp 0 cparasitic c=8f
XCW4 sfn 0 cparasitic c=8f
