Segcal amplifier charge gain

.param cdet=200f
.param qin=10f
.param trel=50n
.param tpulse=100n
.param cinout=0

* front end, loaded by the latch
.include front_dc.inc

* reset held from the start, released at trel
Vrst rst_s 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
Rrst rst_s rst {rcontrol}

* detector: pad capacitance and a 10 ns pulse drawn from the pad
Cdet pad 0 {cdet}
Idet pad 0 pulse(0 {qin/10n} {tpulse} 1n 1n 9n 1)

* wiring from the pad across the feedback capacitor
XCIO pad amp_out cparasitic c={cinout}

.save v(amp_out) v(sfp) i(vicsa) i(visf)
.tran 0.1n 160n

* levels in reset, before the pulse and 40 ns after it
.meas tran v_reset avg v(amp_out) from=40n to=49n
.meas tran v_base avg v(amp_out) from=95n to=99n
.meas tran v_step find v(amp_out) at=151n
.meas tran i_csa avg i(vicsa) from=40n to=49n
.meas tran i_sf avg i(visf) from=40n to=49n
.meas tran v_sfp avg v(sfp) from=95n to=99n

* figures
.meas tran gain_mv_per_fc param='(v_step - v_base) / (qin * 1e12)'
.meas tran pedestal_fc param='(v_base - v_reset) * 400e-15 * 1e15'
.meas tran csa_power_uw param='i_csa * vdd * 1e6'
.meas tran follower_power_uw param='i_sf * vdd * 1e6'
.meas tran follower_headroom_mv param='(vdd - v_sfp) * 1000'
.end
