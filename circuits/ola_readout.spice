* Phase readout
.subckt ola_readout vdd vss inp inn code5 code4 code3 code2 code1 code0 half
+ up en sat skip rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7
+ w0 w1 w2 w3 w4 w5 w6 w7 up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity

* Place the core, counter and capture
Xcore vdd vss inp inn code5 code4 code3 code2 code1 code0 half clk ph0 ph1 ph2 ph3 ph4 ph5 ctrl ola_core
Xcounter vdd vss clk up en sat skip rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7
+ w0 w1 w2 w3 w4 w5 w6 w7 up_s1 ola_counter
Xcapture vdd vss ctrl ph1 ph3 ph5 clk up up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity ola_capture

* Add the estimated wire loads
Xwires vss up en sat skip rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7 w0 w1 w2 w3 w4 w5 w6 w7 up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity ola_readout_wires
.ends ola_readout

* Estimated wire loads of the readout's signals
.subckt ola_readout_wires vss up en sat skip rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7 w0 w1 w2 w3 w4 w5 w6 w7 up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity
Cw_up up vss 10f
Cw_en en vss 10f
Cw_sat sat vss 10f
Cw_skip skip vss 10f
Cw_rst rst_n vss 10f
Cw_strobe strobe vss 10f
Cw_q0 q0 vss 10f
Cw_q1 q1 vss 10f
Cw_q2 q2 vss 10f
Cw_q3 q3 vss 10f
Cw_q4 q4 vss 10f
Cw_q5 q5 vss 10f
Cw_q6 q6 vss 10f
Cw_q7 q7 vss 10f
Cw_w0 w0 vss 10f
Cw_w1 w1 vss 10f
Cw_w2 w2 vss 10f
Cw_w3 w3 vss 10f
Cw_w4 w4 vss 10f
Cw_w5 w5 vss 10f
Cw_w6 w6 vss 10f
Cw_w7 w7 vss 10f
Cw_up_s1 up_s1 vss 10f
Cw_window window vss 10f
Cw_b0_p1 b0_p1 vss 5f
Cw_b0_p3 b0_p3 vss 5f
Cw_b0_p5 b0_p5 vss 5f
Cw_b1_p1 b1_p1 vss 5f
Cw_b1_p3 b1_p3 vss 5f
Cw_b1_p5 b1_p5 vss 5f
Cw_b2_p1 b2_p1 vss 5f
Cw_b2_p3 b2_p3 vss 5f
Cw_b2_p5 b2_p5 vss 5f
Cw_b3_p1 b3_p1 vss 5f
Cw_b3_p3 b3_p3 vss 5f
Cw_b3_p5 b3_p5 vss 5f
Cw_tr tr vss 5f
Cw_tf tf vss 5f
Cw_parity parity vss 5f
.ends ola_readout_wires
