* Segcal channel

.subckt segcal_channel pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4 clk
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd vss

* charge amplifier
XCSA pad amp_out vref rst ibias_csa vdd vss segcal_csa

* threshold
XDAC code0 code1 code2 code3 code4 vlo vhi dac_out vdd vss segcal_dac

* level shift to the latch
XSF amp_out dac_out sfp sfn ibias_sf vdd vss segcal_follower

* decision
XLATCH sfp sfn clk trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd vss segcal_latch

* wire loads between blocks
XCW1 amp_out vss cparasitic c=10f $ amplifier to follower, about 60 um
XCW2 dac_out vss cparasitic c=10f $ DAC to follower, about 60 um
XCW3 sfp vss cparasitic c=8f $ follower to latch, about 50 um
XCW4 sfn vss cparasitic c=8f $ routed beside sfp to match it
.ends segcal_channel
