Segcal noise at the latch input

.param cdet=200f

* supplies
Vdd vdd 0 {vdd}

* bench references and biases
Vref vref_s 0 0.35
Rref vref_s vref 1k
Vlo vlo_s 0 0.35
Rlo vlo_s vlo 50
Vhi vhi_s 0 0.39
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa 5u
Ibsf vdd ibias_sf 5u

* reset low
Vrst rst_s 0 0
Rrst rst_s rst 1k

* threshold code 0
Vcode code_s 0 0
Rc0 code_s code0 1k
Rc1 code_s code1 1k
Rc2 code_s code2 1k
Rc3 code_s code3 1k
Rc4 code_s code4 1k

* detector pad, its test current, and the inductor that holds the DC point
Cdet pad 0 {cdet}
Idet pad 0 dc 0 ac 1
Lhold amp_out pad 1G

* amplifier, follower pair and DAC
XCSA pad amp_out vref rst ibias_csa vdd 0 segcal_csa
XDAC code0 code1 code2 code3 code4 vlo vhi dac_out vdd 0 segcal_dac
XSF amp_out dac_out sfp sfn ibias_sf vdd 0 segcal_follower

* latch inputs, 10 fF each until the latch has its ports
XCLP sfp 0 cap_cmim w=2.5u l=2.5u
XCLN sfn 0 cap_cmim w=2.5u l=2.5u

* wire loads between blocks
XCW1 amp_out 0 cparasitic c=10f
XCW2 dac_out 0 cparasitic c=10f
XCW3 sfp 0 cparasitic c=8f
XCW4 sfn 0 cparasitic c=8f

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
