# Idle calibration logic drew more than the analog channel

**Seen.** The calibration logic ran on the 100 MHz clock at all times. The stock flow's vectorless power report gave its clock network alone 120 uW (slow) to 186 uW (fast). With the routed logic of the stock flow (commit fb3a51d, flow run of 2026-12-23) and every data input held still in `report_power`, the idle logic drew 414 uW at the typical Liberty corner, 338 uW at the slow one and 509 uW at the fast one. That is twice the whole analog channel (206 uW), so the pixel could not meet the specification's 250 uW power row.

**Cause.** Every register took every falling edge, although the state moves only during a search. At typical, the clock pins of the 40 flip-flops took 261 uW and the clock tree 153 uW.

**Fix.** The registers now take a gated clock from the kit's clock-gating cell, `sg13g2_lgcp_1`, instanced as `clock_gate` in `rtl/segcal_cal.sv`. The cell takes the inverted clock, so its latch is open while clk is high and samples the enable at the falling edge, the same edge at which the registers take their inputs. The enable is high during a search and whenever start differs from start_last. start_last is therefore on the gated clock too, and still holds start as it was at the last falling edge, so a start pulse launches a search at exactly the same edge as before. dac_code is now a select of thr_code by the calibrated flag instead of a register, so a change of thr_code needs no clock and every register holds while the logic is idle. The select gives the same code at the same edges as the register did when thr_code is static, as it is in every deck.

A first cut kept start_last on the free-running clock. It drew 78.6 uW at typical, because clock tree synthesis built a tree of eight `sg13g2_buf_8` for that one flip-flop, five of them delay buffers to match the 0.8 ns insertion delay of the gated tree (69 uW), and the flip-flop's clock pin alone took 5.3 uW. Moving start_last behind the gate leaves only one inverter and the gate on the free clock.

The figures below are from `make -s flow-figures` on 2026-12-23, a clean run of 193 CPU s (225 CPU s for the ungated logic). The idle power is OpenROAD's `report_power` on the routed design and its extraction (`flow/power.tcl`), with clk running at 100 MHz from the SDC and every other input held still (rst_n high, start and hit low, thr_code 4). The calibrating power takes the activity of every pin from ten back-to-back calibrations of the routed netlist in Icarus on random decisions (`tb/segcal_cal_activity_tb.sv`), which must end with the same codes as the RTL.

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| idle power, ungated logic | 338 uW | 414 uW | 509 uW |
| idle power, first cut with start_last ungated | | 78.6 uW | |
| idle power (`idle_power_uw`) | 2.63 uW | 2.83 uW | 3.50 uW |
| calibrating power (`calibrating_power_uw`) | 406 uW | 510 uW | 635 uW |

A calibration lasts at most 280 ns, so the calibrating power does not add to the channel's power in operation.

Timing stays clean. The gate puts 0.55 ns of insertion delay (slow) between clk and the registers, and hit is registered that much later, so the worst setup path (hit to trim_n[3]) has 0.487 ns of slack at the slow corner instead of 0.344 ns. The gate's enable meets its setup by 2.2 ns (slow) and its hold by 0.34 ns (fast). Hold slack is 0.148 ns at the fast corner, the router leaves no violation, and the cells take 8462 um2 instead of 9174 um2, because the five dac_code registers and their selects are gone.

Icarus compiles the kit's cell library with one "sorry: ifnone" line for each edge-sensitive ifnone path of the other cells, so the logic's own compiles take the clock gate's model cut from that library (`build/cosim/clock_cells.v`, which also holds the delay cells of the registers' clock) with the kit's UDPs. The flow's activity runs compile the whole library and keep those lines in their logs.

The testbench watches the logic idle for 1160 cycles in 26 windows, before the first calibration and after many others, with hit and thr_code toggling at random. It counts a failure for any change of the state registers or start_last and for any edge of the gated clock in a window, and checks that the gated clock gives one edge for the launch and one for each decision of a search.
