* Whole readout with sequencer and ETF

* Place the sequencer
* The including deck must include stimulus.spice and define the sources of mode, pt4..pt0,
* tl and tc5..tc0, etf_amp, and the models ola_sequencer_model, ola_to_digital and ola_to_analog.
Xseq vddd 0 clk rst_n start mode pt4 pt3 pt2 pt1 pt0 tl tc5 tc4 tc3 tc2 tc1 tc0 w7 w6 w5 w4 w3 w2 w1 w0
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity
+ drive up en sat cnt_rst_n strobe skip window idac5 idac4 idac3 idac2 idac1 idac0 half trim_error busy
+ ola_sequencer_io

* Buffer the heater drive into the bench ETF
Xheat drive 0 0 vddh vddh heater sky130_fd_sc_hd__buf_8
Xetf heater 0 etfp etfn etf amp={etf_amp} tk=300.15

* Place the readout
Xro vdda 0 etfp etfn idac5 idac4 idac3 idac2 idac1 idac0 half
+ up en sat skip cnt_rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7
+ w0 w1 w2 w3 w4 w5 w6 w7 up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity ola_readout

* Load the read-out and status outputs
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cterr trim_error 0 5f
Cbusy busy 0 5f
