Segcal model block: noise at the latch input

.include signoff_header.spice
.include signoff_netlist.spice
.param cdet=200f

* front end, loaded by the latch, reset released
.include front_dc.inc
Vrst rst_s 0 0
Rrst rst_s rst 1k

* detector pad, its test current, and the inductor that holds the DC point
Cdet pad 0 {cdet}
Idet pad 0 dc 0 ac 1
Lhold amp_out pad 1G

.control
option numdgt=12
noise v(sfp, sfn) idet dec 20 100k 1G
print onoise_total
.endc
.end
