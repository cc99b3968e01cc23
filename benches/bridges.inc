* Segcal d_cosim bridges and logic

* sense a line at half supply
.model bridge_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* drive a line from 0 to vdd
.model bridge_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* give a bit as 0 or 1 for a bench's own level source
.model bridge_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p

* drive the amplifier reset, inverted, with the 100 ps edges of the channel bench
.model bridge_reset dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p

* give the pulse window its 1 ns edges
.model bridge_window dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* compiled logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/segcal_cal_cosim.vvp"] delay=50p
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_cosim.vvp"] delay=50p
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/search_cosim.vvp"] delay=50p
.model carry_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/carry_cosim.vvp"] delay=50p

* The s-curve script runs its decks in plain ngspice, which leaves $ROOT as it is, and links
* the compiled logic into each run folder.
.model scurve_logic d_cosim simulation="ivlng" sim_args=["./scurve_cosim.vvp"] delay=50p
