* Whole-circuit stimulus

* Ramp the supplies
Vdda vdda 0 pwl(0 0 0.5u {vdd})
Vddd vddd 0 pwl(0 0 0.5u {vdd})
Vddh vddh 0 pwl(0 0 0.5u {vdd})

* Drive the 75 MHz clock with real edges behind 50 Ohm
Vclk clk_src 0 pulse(0 {vdd} 1u 200p 200p 6.4667n 13.3333n)
Rclk clk_src clk 50

* Release reset once the reference has started, and start at once
* The reference settles within 0.91 us of the supply reaching 1.62 V at every corner (startup
* bench, 5 us ramp), and the ss corners reach 1.62 V only at the end of the ramp.
Vrst rst_src 0 pwl(0 0 1.5u 0 1.5002u {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 0.5u {vdd})
Rstart start_src start 1k
