Counter at 400 MHz

* Ramp the supply and step the controls
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd} 240n {vdd} 240.1n 0 245n 0 245.1n {vdd})
Ven en_src 0 pwl(0 0 11.25n 0 11.35n {vdd} 136.25n {vdd} 136.35n 0 156.25n 0 156.35n {vdd} 206.25n {vdd} 206.35n 0
+ 256.25n 0 256.35n {vdd} 456.25n {vdd} 456.35n 0)
Vup up_src 0 pwl(0 {vdd} 146.25n {vdd} 146.35n 0 238n 0 238.1n {vdd})
Vsat sat_src 0 pwl(0 0 238n 0 238.1n {vdd})

* Clock the counter at 400 MHz
* This is above the fastest search trial, to show margin on the carry and saturation paths.
Vclk clk_src 0 pulse(0 {vdd} 5n 60p 60p 1.19n 2.5n)
Rclk clk_src clk_in 50
Xclkb clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* Buffer the controls
Xb1 rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xb2 en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xb3 up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xb4 sat_src 0 0 vdd vdd sat sky130_fd_sc_hd__buf_2
Xb5 0 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* Load the counter's read-out ports
Xdut vdd 0 clk up en sat rst_n strobe q0 q1 q2 q3 q4 q5 q6 msb ola_counter
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f

.control
set num_threads=1
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
echo "counter bench: transient to 480 ns"
tran 100p 480n

* Sample the bits after up/down counting and after saturation
meas tran vddf find v(vdd) at=470n
meas tran a0 find v(q0) at=230n
meas tran a1 find v(q1) at=230n
meas tran a2 find v(q2) at=230n
meas tran a3 find v(q3) at=230n
meas tran a4 find v(q4) at=230n
meas tran a5 find v(q5) at=230n
meas tran a6 find v(q6) at=230n
meas tran s0 find v(q0) at=470n
meas tran s1 find v(q1) at=470n
meas tran s2 find v(q2) at=470n
meas tran s3 find v(q3) at=470n
meas tran s4 find v(q4) at=470n
meas tran s5 find v(q5) at=470n
meas tran s6 find v(q6) at=470n

* Compare with 30 and 64
let updown = floor(a0/vddf+0.5) + 2*floor(a1/vddf+0.5) + 4*floor(a2/vddf+0.5) + 8*floor(a3/vddf+0.5) + 16*floor(a4/vddf+0.5) + 32*floor(a5/vddf+0.5) + 64*floor(a6/vddf+0.5)
let saturated = floor(s0/vddf+0.5) + 2*floor(s1/vddf+0.5) + 4*floor(s2/vddf+0.5) + 8*floor(s3/vddf+0.5) + 16*floor(s4/vddf+0.5) + 32*floor(s5/vddf+0.5) + 64*floor(s6/vddf+0.5)
let errors = abs(updown - 30) + abs(saturated - 64)
echo "updown_count = $&updown"
echo "saturated_count = $&saturated"
echo "count_error = $&errors"
.endc
.end
