* Supplies, clock, reset and start of the whole-circuit benches

* supplies, ramped
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vddh vddh 0 pwl(0 0 1u {vdd})

* 75 MHz clock with real edges behind 50 Ohm
Vclk clk_src 0 pulse(0 {vdd} 1.5u 200p 200p 6.4667n 13.3333n)
Rclk clk_src clk 50

* reset released once the reference has started, conversion started at once
Vrst rst_src 0 pwl(0 0 2u 0 2.0002u {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 1u {vdd})
Rstart start_src start 1k
