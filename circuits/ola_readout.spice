* Phase readout
.subckt ola_readout vdd vss inp inn code5 code4 code3 code2 code1 code0 half
+ up en sat rst_n strobe q0 q1 q2 q3 q4 q5 q6 msb

* Place the core and counter
Xcore vdd vss inp inn code5 code4 code3 code2 code1 code0 half clk ola_core
Xcounter vdd vss clk up en sat rst_n strobe q0 q1 q2 q3 q4 q5 q6 msb ola_counter

* Add the estimated wire loads
Cw_up up vss 10f
Cw_en en vss 10f
Cw_sat sat vss 10f
Cw_rst rst_n vss 10f
Cw_strobe strobe vss 10f
Cw_q0 q0 vss 10f
Cw_q1 q1 vss 10f
Cw_q2 q2 vss 10f
Cw_q3 q3 vss 10f
Cw_q4 q4 vss 10f
Cw_q5 q5 vss 10f
Cw_q6 q6 vss 10f
Cw_msb msb vss 10f
.ends ola_readout
