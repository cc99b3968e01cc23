* Segcal channel as the benches hold it

XCH pad vref rst ibias_csa ibias_sf vlo vhi code0 code1 code2 code3 code4 clk
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd 0 segcal_channel
.include ../cells/segcal_front.spice
.include ../cells/segcal_channel.spice
