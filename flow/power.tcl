# Power of the routed logic, idle and calibrating

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set libs $::env(PLATFORM_DIR)/lib

# Load the three Liberty corners, the routed design and its extraction
define_corners typ slow fast
read_liberty -corner typ $libs/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner {typ slow fast} {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# Check that the clock gate is in place
set gate [get_cells -quiet clock_gate]
if { [llength $gate] != 1 || [get_property $gate ref_name] ne "sg13g2_lgcp_1" } {
  puts "error: the routed logic has no sg13g2_lgcp_1 named clock_gate"
  exit 1
}
set period [get_property [get_clocks clk] period]

proc density { pin } {
  return [lindex [get_property [get_pins $pin] activity] 0]
}

# Write report_power at each corner for one state
proc report_state { state } {
  global reports
  foreach corner {typ slow fast} {
    puts "$state power at the $corner corner"
    report_power -corner $corner
    report_power -corner $corner -format json > $reports/power_${state}_$corner.json
  }
}

# Hold every data input still, out of reset, with thr_code at 4
# The stock report is vectorless and would toggle them all. OpenSTA takes the
# clock's 100 MHz from the SDC, and the gated clock's activity from the gate's
# enable, which it works out from the registers.
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {thr_code[2]}] -activity 0 -duty 1
puts "idle: clock into the gate [density clock_gate/CLK] transitions/s, gated clock [density clock_gate/GCLK]"
if { abs([density clock_gate/CLK] * $period * 1e-9 - 2.0) > 0.01 } {
  puts "error: the clock into the gate does not run at the SDC's period"
  exit 1
}
if { [density clock_gate/GCLK] != 0 } {
  puts "error: the gated clock toggles while idle"
  exit 1
}
report_state idle

# Take the calibrating activity of every pin from ten calibrations of the netlist
# The calibrations run back to back on random decisions, one every cycle 4 ns
# after the rising edge, so most of them take four searches.
read_vcd -scope segcal_cal_activity_tb/dut $::env(FLOW_ACTIVITY)
puts "calibrating: gated clock [density clock_gate/GCLK] transitions/s"
if { [density clock_gate/GCLK] * $period * 1e-9 < 1.8 } {
  puts "error: the gated clock ran in less than nine cycles of ten while calibrating"
  exit 1
}
report_state calibrating
