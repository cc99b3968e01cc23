* Segcal bench supply, references and clock

* supply, ramped from zero when ramp is 1
Vsup vdd_s 0 pwl(0 {vdd*(1-ramp)} 20n {vdd})
Rsup vdd_s vdd 0.5

* bench references and biases, ramped with the supply
Vlo vlo_s 0 pwl(0 {(0.35+vlo_shift)*(1-ramp)} 20n {0.35+vlo_shift})
Rlo vlo_s vlo 50
Vhi vhi_s 0 pwl(0 {(0.39+vlo_shift)*(1-ramp)} 20n {0.39+vlo_shift})
Rhi vhi_s vhi 50
Ibcsa vdd ibias_csa pwl(0 {5u*(1-ramp)} 20n 5u)
Ibsf vdd ibias_sf pwl(0 {5u*(1-ramp)} 20n 5u)

* clock, 100 MHz, first rising edge at 25 ns
Vclk clk_s 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk clk_s clk 200
