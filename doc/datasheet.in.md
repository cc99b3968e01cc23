# Segcal pixel readout channel

$generated

Segcal reads the charge of one pixel pad of a GEM gas-detector chip and flags a hit at each rising edge of a 100 MHz clock. It runs from a single 1.2 V supply in IHP SG13G2 (1.08 V to 1.32 V, 0 C to 85 C) and needs no trim current. A charge amplifier integrates the pad current onto a 400 fF feedback capacitor, two matched source followers carry its output and the threshold DAC's output to a StrongARM latch, and the latch decides. The offset of the whole chain is removed once, after power-up, by a calibration search that switches cap_cmim units onto the latch's internal nodes, in bits of 1, 2, 4, 7, 14 and 28 units on each side.

![Channel transient](plots/channel_transient.png)

The plot shows the channel at the typical corner from power-up. You hold the amplifier in reset while the calibration logic searches (busy high), then release it, and the channel stays quiet until a 4 fC pulse arrives, after which every decision flags.

## Ports

The channel is `cells/segcal_channel.spice`. The calibration logic `rtl/segcal_cal.sv` sits beside it and drives its trim and code lines.

| Port | Direction | Level | Use |
|---|---|---|---|
| pad | input | near vref | the pixel pad; the detector draws its current from here |
| vref | input | 0.35 V | reference of the amplifier's input pair, from a source of 1 kOhm or less |
| rst | input | 0 or VDD | amplifier reset, high to close the switch across the feedback capacitor |
| ibias_csa, ibias_sf | input | 5 uA each, drawn from VDD | bias currents of the amplifier and of the follower pair |
| vlo, vhi | input | vlo at the reset level of amp_out (0.35 V), vhi 40 mV above it | ends of the threshold DAC's resistor string, 1.25 mV a code |
| code0 to code4 | input | 0 or VDD | threshold code, from dac_code of the calibration logic |
| clk | input | 0 or VDD, 100 MHz | latch clock; the latch decides at the rising edge |
| trimp0 to trimp5, trimn0 to trimn5 | input | 0 or VDD | the two trim banks, from trim_p and trim_n of the calibration logic |
| hit | output | 0 or VDD | high when the pixel's charge exceeded the threshold at the last rising edge |
| vdd, vss | supply | 1.08 V to 1.32 V, 0 V | |

| Logic port | Direction | Use |
|---|---|---|
| clk | input | the latch clock; every register moves about 1.6 ns (slow corner) after its falling edge, and the clock is gated off while the logic is idle |
| rst_n | input | asynchronous reset, low to clear every output |
| start | input | a rising level starts calibration |
| hit | input | the latch's hit output |
| thr_code[4:0] | input | the threshold code to apply after calibration |
| trim_p[5:0], trim_n[5:0] | output | the trim banks |
| dac_code[4:0] | output | the DAC code: 0 until a calibration has ended, thr_code afterwards, following thr_code without waiting for a clock edge |
| busy | output | high while calibration runs |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | 0 C to 85 C |
| Clock | 100 MHz, 50% duty |
| Pad capacitance | 100 fF to 300 fF |
| Bias currents | 5 uA into ibias_csa and into ibias_sf |
| Threshold | thr_code times 0.5 fC, nominal (2 fC at code 4) |
| Input charge | negative current pulses 10 ns long with 1 ns edges, the shape of every pulse behind the figures of this page; 4 fC to 120 fC for the linear range |

## Normal operation

Once calibrated and released, the amplifier's output rises by about 2.5 mV for each fC drawn from the pad and stays there until you reset it. The DAC puts the threshold at thr_code steps of 1.25 mV above the reset level, which is 0.5 fC a code at the nominal gain. The latch compares the two through the follower pair at every rising clock edge, and hit holds its decision until the next one. A 40 fC pulse 10 ns long is flagged within 25 ns of its start at the worst clock phase. A longer pulse of the same charge crosses the threshold later and is flagged later, and a 30 ns pulse on a pixel whose trim bank is full was seen to miss 25 ns at the slow corner, 85 C. Reset the amplifier between events to clear its output.

The threshold of each pixel is set by its DAC code, its gain and the residue that calibration leaves, which is less than one trim step. The s-curve below gives the hit efficiency of a pixel at code 4 against the pulse charge, from the model fitted at each corner, with the threshold that bisection found on the transistors marked (the whole channel, its latch extracted).

![S-curves](plots/scurve_signoff.png)

$scurve_table

## Calibration

Calibrate once after power-up, and again whenever the supply or the temperature has moved far. The sequence is:

1. Ramp the supply and the references, and hold rst high and rst_n low.
2. Release rst_n. Wait at least 70 ns after the supply has settled, because the amplifier's and the followers' load capacitors take about that long to charge, and a search that begins earlier sees a false sign. The benches wait 117 ns.
3. Raise start for one clock period. busy rises at the next falling edge, and dac_code goes to 0. A start that rises while busy is high is ignored, even one first seen at the falling edge where busy falls. To calibrate again, lower start and raise it once busy is low.
4. Keep rst high until busy has fallen. dac_code then takes thr_code. Wait 85 ns for the DAC to settle. The wait must be at least 1.5 times the slowest code step, and the dac_wait_margin row holds that ratio. The slowest steps lie in the middle of the range, because the string's resistance seen from a tap is largest there, so the dac bench times the steps 0 to 31, 31 to 0, 0 to 25 and 1 to 4.
5. Release rst. The channel is ready.

Each search takes seven decisions: a sign decision with both banks empty, which selects trim_p when it flags and trim_n otherwise, then six bits of that bank from the MSB down. The bits weigh 1, 2, 4, 7, 14 and 28 units, a little under binary, so that no carry of the drawn bank moves the trip by much more than one unit step and the search always ends within about one step of zero. The search is repeated from empty banks until two successive searches agree within one step, four searches at most, with a code k on trim_p counted as +k and one on trim_n as -k. Of two agreeing codes that differ by one step the larger is loaded, and if four searches never agree, the largest of the four. Calibration therefore takes 14, 21 or 28 clock cycles, 140 to 280 ns.

| Step | Time | Condition |
|---|---|---|
| supply settled to start | at least 70 ns at tt; the second search corrects what the first sees of dac_out still settling at ss | rst high, rst_n high |
| start to busy | at the next falling edge | start high over one falling edge |
| busy | 14, 21 or 28 cycles | rst high; dac_code 0 |
| busy falling to release of rst | at least 85 ns | dac_code equals thr_code |
| rising edge of clk to hit | at most 5.01 ns, the input delay on hit that the logic is timed with | 0.1 mV past the trip, a full bank on the side that sets hit |

A decision close to the trip takes longest when the bank on the side that sets hit is full, and at the slow corner it ends as the clock falls (5.01 ns after the rising edge at ss and 85 C). The logic's registers therefore take their clock through three of the kit's delay cells behind the clock gate, about 1.6 ns (slow) or 0.7 ns (fast) after the falling edge, and the flow times hit against a budget of 5.2 ns after the rising edge, which the latch_decision row holds the latch to. The trim and code lines still settle 2 ns before the next rising edge. The testbenches simulate the kit's cells without delays, so their logic registers hit at the falling edge itself, which is the harder case.

A hit that arrives during calibration flows through the reset switch and can corrupt a decision, which is why the search is repeated. A pixel whose offset lies beyond the trim range ends calibration with its bank at full code, and keeps the rest of its offset.

## Results

$results_intro

$results_table

The drawn latch, in its own configuration:

$latch_table

### Offset before and after trim

![Offset before and after trim](plots/offset_trim.png)

$mc_text

### Gain and noise against pad capacitance

![Gain and noise against pad capacitance](plots/gain_noise_pad.png)

$pad_text

### Power

$power_text

### Calibration logic

$flow_text

### Layout

![Drawn latch](plots/segcal_latch_layout.png)

The latch is the only drawn block. It is 100 um by 82.4 um, drawn by `layout/segcal_latch.tcl` in Magic from the kit's device generators, with a common-centroid input pair and two mirror-image trim banks of 56 units each. Every bench that holds it simulates the extraction of this layout.

## What stays open

$pending_text
