* Whole-circuit stimulus

* Ramp the supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vddh vddh 0 pwl(0 0 1u {vdd})

* Drive the 75 MHz clock with real edges behind 50 Ohm
Vclk clk_src 0 pulse(0 {vdd} 1.5u 200p 200p 6.4667n 13.3333n)
Rclk clk_src clk 50

* Release reset once the reference has started, and start at once
Vrst rst_src 0 pwl(0 0 2u 0 2.0002u {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 1u {vdd})
Rstart start_src start 1k
