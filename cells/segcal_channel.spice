* Segcal channel

.subckt segcal_channel pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4 clk
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd vss

* amplifier, DAC and followers with their wire loads
XFRONT pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4
+ amp_out dac_out sfp sfn vdd vdd vdd vss segcal_front

* decision
XLATCH sfp sfn clk trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd vss segcal_latch
.ends segcal_channel
