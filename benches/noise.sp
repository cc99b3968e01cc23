Segcal noise at the latch input

.param cdet=200f

* front end, loaded by the latch
.include front_dc.inc

* reset low
Vrst rst_s 0 0
Rrst rst_s rst {rcontrol}

* detector pad, its test current, and the inductor that holds the DC point
Cdet pad 0 {cdet}
Idet pad 0 dc 0 ac 1
Lhold amp_out pad 1G

.control
* charge gain from the pad at 1 MHz, in V per coulomb
ac lin 1 1meg 1meg
let q_latch = mag(v(sfp) - v(sfn)) * 2 * pi * 1e6
let q_amp = mag(v(amp_out)) * 2 * pi * 1e6
let gain_latch = q_latch * 1e-12
set plot_gain = $curplot

* noise at the latch input, each device's share kept in noise_latch.txt
noise v(sfp, sfn) idet dec 20 100k 1G 1
let enc = onoise_total / {$plot_gain}.q_latch * 1e15
set enc_latch = "$&enc"
print all > noise_latch.txt

* noise at the amplifier output alone
noise v(amp_out) idet dec 20 100k 1G
let enc = onoise_total / {$plot_gain}.q_amp * 1e15
set enc_amp = "$&enc"

setplot $plot_gain
echo enc_fc = $enc_latch
echo enc_amp_out_fc = $enc_amp
echo latch_gain_mv_per_fc = $&gain_latch
.endc
.end
