* Segcal front end

.subckt segcal_front pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4
+ amp_out dac_out sfp sfn vdd_csa vdd_dac vdd_sf vss

* charge amplifier
XCSA pad amp_out vref rst ibias_csa vdd_csa vss segcal_csa

* threshold
XDAC code0 code1 code2 code3 code4 vlo vhi dac_out vdd_dac vss segcal_dac

* level shift to the latch
XSF amp_out dac_out sfp sfn ibias_sf vdd_sf vss segcal_follower

* wire loads between blocks
XCW1 amp_out vss cparasitic c=10f $ amplifier to follower, about 60 um
XCW2 dac_out vss cparasitic c=10f $ DAC to follower, about 60 um
XCW3 sfp vss cparasitic c=8f $ follower to latch, about 50 um
XCW4 sfn vss cparasitic c=8f $ routed beside sfp to match it
.ends segcal_front
