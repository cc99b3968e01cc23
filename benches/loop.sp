Segcal amplifier loop gain

.param cdet=200f

* front end, loaded by the latch
.include front_dc.inc

* reset low for the running loop, raised to vdd below for the reset loop
Vrst rst_s 0 0
Rrst rst_s rst {rcontrol}

* detector pad, and the inductor that holds the DC point with rst low
Cdet pad 0 {cdet}
Lhold amp_out pad 1G

* loop probe
* Vloop and Iloop hang idle on the intact circuit. In the copy made below, the gate of XMIN1
* moves from pad to its own node and Vloop is reconnected to it, so Vloop carries the voltage
* injection and Iloop the current injection of the same break.
Vloop loop_gate pad dc 0 ac 0
Iloop 0 pad dc 0 ac 0

.control
* run the intact circuit once for its DC point
op
set plot_intact = $curplot

* break the loop in a copy of this run
* .probe reaches only top-level instances, and the loop closes inside segcal_csa, so the
* gate of the input device is moved to its own node in a copy of the cells the run uses.
* ngspice strips backslashes from shell lines, so the sed patterns are written without them.
* If the pattern stops matching, i(vloop) stays zero and the deck stops on the division below.
shell cp cells.spice loop_cells.spice
shell sed -i -e "/^.subckt segcal_csa /,/^.ends/s/^XMIN1 fold1 in /XMIN1 fold1 loop_gate /" loop_cells.spice
shell cp run.sp loop_run.sp
shell sed -i -e "s/^.include cells.spice/.include loop_cells.spice/" -e "s/^Vloop loop_gate /Vloop xfront.xcsa.loop_gate /" -e "/^.control/,/^.endc/d" loop_run.sp
source loop_run.sp

* check that the copy holds the same DC point
op
let dc_shift = abs(v(amp_out) - {$plot_intact}.v(amp_out)) * 1e6
set shift_uv = "$&dc_shift"
let v_high = v(vdd)
set rst_high = "$&v_high"

* inject voltage, then current, with rst low
alter @vloop[acmag] = 1
alter @iloop[acmag] = 0
ac dec 40 10 10G
set plot_vrun = $curplot
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 10 10G
set plot_irun = $curplot

* inject voltage, then current, in reset
alter vrst dc = $rst_high
alter @vloop[acmag] = 1
alter @iloop[acmag] = 0
ac dec 40 10 10G
set plot_vrst = $curplot
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 10 10G
set plot_irst = $curplot

* loop gain from the two injections of each state
* Tian's combination (Striving for small-signal stability, IEEE Circuits and Devices, 2001)
* of the voltage ratio tv and the current ratio ti, exact for a bilateral break.
let vx_run = {$plot_vrun}.v(pad)
let vy_run = {$plot_vrun}.v(xfront.xcsa.loop_gate)
let is_run = {$plot_irun}.i(vloop)
let vx_rst = {$plot_vrst}.v(pad)
let vy_rst = {$plot_vrst}.v(xfront.xcsa.loop_gate)
let is_rst = {$plot_irst}.i(vloop)
let tv_run = -vx_run / vy_run
let ti_run = (1 + is_run) / (-is_run)
let t_run = (tv_run * ti_run - 1) / (tv_run + ti_run + 2)
let tv_rst = -vx_rst / vy_rst
let ti_rst = (1 + is_rst) / (-is_rst)
let t_rst = (tv_rst * ti_rst - 1) / (tv_rst + ti_rst + 2)
let mag_run = mag(t_run)
let ph_run = 180 / pi * cph(t_run)
let mag_rst = mag(t_rst)
let ph_rst = 180 / pi * cph(t_rst)

* margins at the unity crossing
meas ac fu_run when mag_run=1 fall=1
meas ac phu_run find ph_run when mag_run=1 fall=1
meas ac fu_rst when mag_rst=1 fall=1
meas ac phu_rst find ph_rst when mag_rst=1 fall=1
let pm_run = 180 + phu_run
let pm_rst = 180 + phu_rst
let pm = min(pm_run, pm_rst)
let ugf_run = fu_run / 1e6
let ugf_rst = fu_rst / 1e6
meas ac mag_run_1k find mag_run at=1k
meas ac mag_rst_1k find mag_rst at=1k
let gain_run = db(mag_run_1k)
let gain_rst = db(mag_rst_1k)

* open-loop gain at 10 Hz
* In reset the switch closes the loop with a feedback factor of one at low frequency, so the
* reset loop gain at the first point of the sweep is the amplifier's own gain. The running
* loop is not used, because Lhold shunts its feedback capacitor below about 100 Hz.
let gain_open = db(mag_rst[0])

* open-loop gain with amp_out at the level of a 120 fC hit
* Vloop takes the step across the break, so the reset switch holds pad and amp_out at the high
* level while the gate of XMIN1 stays at the reset level. The step is 120 fC on this corner's Cf.
let cf_value = @c.xfront.xcsa.xcf.c1[capacitance]
let level = 120e-15 / cf_value
alter vloop dc = -level
op
let out_high = v(amp_out)
set level_high = "$&out_high"
alter @vloop[acmag] = 1
alter @iloop[acmag] = 0
ac lin 1 10 10
set plot_vhigh = $curplot
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac lin 1 10 10
set plot_ihigh = $curplot
let vx_high = {$plot_vhigh}.v(pad)
let vy_high = {$plot_vhigh}.v(xfront.xcsa.loop_gate)
let is_high = {$plot_ihigh}.i(vloop)
let tv_high = -vx_high / vy_high
let ti_high = (1 + is_high) / (-is_high)
let t_high = (tv_high * ti_high - 1) / (tv_high + ti_high + 2)
let gain_open_high = db(mag(t_high))
set gain_high = "$&gain_open_high"
setplot $plot_irst
echo phase_margin_deg = $&pm
echo pm_run_deg = $&pm_run
echo pm_reset_deg = $&pm_rst
echo ugf_run_mhz = $&ugf_run
echo ugf_reset_mhz = $&ugf_rst
echo loop_gain_run_db = $&gain_run
echo loop_gain_reset_db = $&gain_rst
echo open_loop_gain_db = $&gain_open
echo open_loop_gain_high_db = $gain_high
echo open_loop_gain_level_v = $level_high
echo dc_shift_uv = $shift_uv
.endc
.end
