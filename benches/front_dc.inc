* Segcal front end at its operating point

.include setup.inc

* one ammeter a block
Vicsa vdd vdd_csa 0
Visf vdd vdd_sf 0

* amplifier reference and biases
Xvref vref bench_vref
Xbias_csa vdd ibias_csa bench_bias
Xbias_sf vdd ibias_sf bench_bias

* threshold code 0
Xcode0 code0 logic_level
Xcode1 code1 logic_level
Xcode2 code2 logic_level
Xcode3 code3 logic_level
Xcode4 code4 logic_level

* amplifier, DAC and followers
XFRONT pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4
+ amp_out dac_out sfp sfn vdd_csa vdd vdd_sf 0 segcal_front
.include ../cells/segcal_front.spice

* latch as the followers' load, clock held low and banks empty
XLATCH sfp sfn 0 0 0 0 0 0 0 0 0 0 0 0 0 hit_idle vdd 0 segcal_latch
Chit hit_idle 0 5f
