Segcal amplifier settling after a large hit

.param cdet=200f
.param qin=120f
.param qsmall=4f
.param q=0
.param tconn=1

* front end, loaded by the latch
.include front_dc.inc

* reset released at 20 ns
Vrst rst_s 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rrst rst_s rst {rcontrol}

* detector: pad capacitance and a 10 ns pulse that ends at 61 ns
Cdet pad 0 {cdet}
Idet pad 0 pwl(0 0 50n 0 51n {q/10n} 60n {q/10n} 61n 0)

* array stand-in
* 512 units of 2.2 fF, each its own instance in eight segments of 64, top plates on vcm and bottom plates held at vlo until tconn, when they
* leave vlo and meet amp_out through a transmission gate
Vcm vcm_s 0 0.85
Rcm vcm_s vcm {rreference}
.subckt array_segment top plates
XU0 top plates cap_cmim w=1.15u l=1.15u
XU1 top plates cap_cmim w=1.15u l=1.15u
XU2 top plates cap_cmim w=1.15u l=1.15u
XU3 top plates cap_cmim w=1.15u l=1.15u
XU4 top plates cap_cmim w=1.15u l=1.15u
XU5 top plates cap_cmim w=1.15u l=1.15u
XU6 top plates cap_cmim w=1.15u l=1.15u
XU7 top plates cap_cmim w=1.15u l=1.15u
XU8 top plates cap_cmim w=1.15u l=1.15u
XU9 top plates cap_cmim w=1.15u l=1.15u
XU10 top plates cap_cmim w=1.15u l=1.15u
XU11 top plates cap_cmim w=1.15u l=1.15u
XU12 top plates cap_cmim w=1.15u l=1.15u
XU13 top plates cap_cmim w=1.15u l=1.15u
XU14 top plates cap_cmim w=1.15u l=1.15u
XU15 top plates cap_cmim w=1.15u l=1.15u
XU16 top plates cap_cmim w=1.15u l=1.15u
XU17 top plates cap_cmim w=1.15u l=1.15u
XU18 top plates cap_cmim w=1.15u l=1.15u
XU19 top plates cap_cmim w=1.15u l=1.15u
XU20 top plates cap_cmim w=1.15u l=1.15u
XU21 top plates cap_cmim w=1.15u l=1.15u
XU22 top plates cap_cmim w=1.15u l=1.15u
XU23 top plates cap_cmim w=1.15u l=1.15u
XU24 top plates cap_cmim w=1.15u l=1.15u
XU25 top plates cap_cmim w=1.15u l=1.15u
XU26 top plates cap_cmim w=1.15u l=1.15u
XU27 top plates cap_cmim w=1.15u l=1.15u
XU28 top plates cap_cmim w=1.15u l=1.15u
XU29 top plates cap_cmim w=1.15u l=1.15u
XU30 top plates cap_cmim w=1.15u l=1.15u
XU31 top plates cap_cmim w=1.15u l=1.15u
XU32 top plates cap_cmim w=1.15u l=1.15u
XU33 top plates cap_cmim w=1.15u l=1.15u
XU34 top plates cap_cmim w=1.15u l=1.15u
XU35 top plates cap_cmim w=1.15u l=1.15u
XU36 top plates cap_cmim w=1.15u l=1.15u
XU37 top plates cap_cmim w=1.15u l=1.15u
XU38 top plates cap_cmim w=1.15u l=1.15u
XU39 top plates cap_cmim w=1.15u l=1.15u
XU40 top plates cap_cmim w=1.15u l=1.15u
XU41 top plates cap_cmim w=1.15u l=1.15u
XU42 top plates cap_cmim w=1.15u l=1.15u
XU43 top plates cap_cmim w=1.15u l=1.15u
XU44 top plates cap_cmim w=1.15u l=1.15u
XU45 top plates cap_cmim w=1.15u l=1.15u
XU46 top plates cap_cmim w=1.15u l=1.15u
XU47 top plates cap_cmim w=1.15u l=1.15u
XU48 top plates cap_cmim w=1.15u l=1.15u
XU49 top plates cap_cmim w=1.15u l=1.15u
XU50 top plates cap_cmim w=1.15u l=1.15u
XU51 top plates cap_cmim w=1.15u l=1.15u
XU52 top plates cap_cmim w=1.15u l=1.15u
XU53 top plates cap_cmim w=1.15u l=1.15u
XU54 top plates cap_cmim w=1.15u l=1.15u
XU55 top plates cap_cmim w=1.15u l=1.15u
XU56 top plates cap_cmim w=1.15u l=1.15u
XU57 top plates cap_cmim w=1.15u l=1.15u
XU58 top plates cap_cmim w=1.15u l=1.15u
XU59 top plates cap_cmim w=1.15u l=1.15u
XU60 top plates cap_cmim w=1.15u l=1.15u
XU61 top plates cap_cmim w=1.15u l=1.15u
XU62 top plates cap_cmim w=1.15u l=1.15u
XU63 top plates cap_cmim w=1.15u l=1.15u
.ends array_segment
XSEG0 vcm plates array_segment
XSEG1 vcm plates array_segment
XSEG2 vcm plates array_segment
XSEG3 vcm plates array_segment
XSEG4 vcm plates array_segment
XSEG5 vcm plates array_segment
XSEG6 vcm plates array_segment
XSEG7 vcm plates array_segment
Vpre pre_s 0 pwl(0 {vdd} {tconn-0.5n} {vdd} {tconn-0.3n} 0)
Rpre pre_s pre {rlogic}
Vcon con_s 0 pwl(0 0 {tconn} 0 {tconn+0.2n} {vdd})
Rcon con_s con {rlogic}
Vconb conb_s 0 pwl(0 {vdd} {tconn} {vdd} {tconn+0.2n} 0)
Rconb conb_s conb {rlogic}
XMPRE plates pre vlo 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCONN plates con amp_out 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCONP plates conb amp_out vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.save v(amp_out) v(pad) v(xfront.xcsa.vgc) v(xfront.xcsa.fold1) v(plates)
.control
set tstep = 1n

* drift without a pulse, then the two pulses
* Each tran opens its own plot, so every difference is taken in its own plot and kept in
* microvolts, where the five digits of a variable are enough.
alterparam q = 0
reset
tran $tstep 511n
meas tran d0_a find v(amp_out) at=111n
meas tran d0_b find v(amp_out) at=511n
let change = (d0_a - d0_b) * 1e6
set drift = "$&change"
set base = "$&d0_b"

alterparam q = {qin}
reset
tran $tstep 511n
meas tran e1_a find v(amp_out) at=111n
meas tran e1_b find v(amp_out) at=511n
meas tran top max v(amp_out) from=50n to=111n
meas tran vgc_min min v(xfront.xcsa.vgc) from=50n to=111n
let change = (e1_a - e1_b) * 1e6
set settle_large = "$&change"
let step = (e1_b - $base) * 1000
set step = "$&step"
let over = (top - e1_b) / (e1_b - $base) * 100
set over = "$&over"
set vgc_min = "$&vgc_min"

alterparam q = {qsmall}
reset
tran $tstep 511n
meas tran e2_a find v(amp_out) at=111n
meas tran e2_b find v(amp_out) at=511n
let change = (e2_a - e2_b) * 1e6
set settle_small = "$&change"

* array connected 20 ns after the pulse, without and with the pulse
alterparam tconn = 81n
alterparam q = 0
reset
tran $tstep 631n
meas tran d3_a find v(amp_out) at=231n
meas tran d3_b find v(amp_out) at=631n
let change = (d3_a - d3_b) * 1e6
set drift_array = "$&change"

alterparam q = {qin}
reset
tran $tstep 631n
meas tran e3_a find v(amp_out) at=231n
meas tran e3_b find v(amp_out) at=631n
meas tran dip min v(amp_out) from=81n to=231n
meas tran vgc_min_array min v(xfront.xcsa.vgc) from=50n to=231n
let change = (e3_a - e3_b) * 1e6
set settle_array = "$&change"
set dip = "$&dip"
set vgc_min_array = "$&vgc_min_array"

* errors against the value 400 ns later, less the drift without a pulse
let err_large = abs($settle_large - $drift)
let err_small = abs($settle_small - $drift)
let err_array = abs($settle_array - $drift_array)
echo settle_uv = $&err_large
echo settle_4fc_uv = $&err_small
echo settle_array_uv = $&err_array
echo step_mv = $step
echo overshoot_pct = $over
echo vgc_min_v = $vgc_min
echo vgc_min_array_v = $vgc_min_array
echo array_dip_v = $dip
echo drift_uv = $drift
echo drift_array_uv = $drift_array
.endc
.end
