* Phase readout with the counter's cycle-true model

* Counter clock path and first direction flop, as in ola_counter
* The lines of the five cells are those of ola_counter, and a unit test holds them equal. The
* capacitors stand for the pins of the counter's other cells, from the kit's Liberty at tt.
.subckt ola_counter_front vdd vss clk up en sat skip rst_n strobe cclk up_s1
Xgate clk rst_n vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1 $ one input on the CCO's clock, drives the trunk alone
Xclkbuf gclk vss vss vdd vdd ctree sky130_fd_sc_hd__clkbuf_4 $ drives the two leaves and nothing else
Xcclk ctree vss vss vdd vdd cclk sky130_fd_sc_hd__clkbuf_4 $ four counter and control flops plus the two clock gates
Xsclk ctree vss vss vdd vdd sclk sky130_fd_sc_hd__clkbuf_4 $ eight synchroniser flops, near the cclk leaf's load
Xup1 sclk up rst_n vss vss vdd vdd up_s1 sky130_fd_sc_hd__dfrtp_1 $ one flop input and the up_s1 port
Ccclk_pins cclk vss 14.36f $ four dfrtp_1 clock pins, the word clock's clkinv_1 and the upper bits' dlclkp_2
Csclk_pins sclk vss 12.55f $ seven synchroniser flops' clock pins
Cup_s1_pin up_s1 vss 1.98f $ the second direction flop's D
Crst_pins rst_n vss 64.73f $ reset pins of the other eighteen dfrtp flops
Cen_pin en vss 1.88f $ the run mux's A1
Csat_pin sat vss 2.32f $ the saturation nand2's A
Cskip_pin skip vss 1.98f $ the first skip flop's D
Cstrobe_pin strobe vss 1.98f $ the first strobe flop's D
.ends ola_counter_front

* Readout whose counter is its clock path and first direction flop, the rest being the model
.subckt ola_readout_mixed vdd vss inp inn code5 code4 code3 code2 code1 code0 half
+ up en sat skip rst_n strobe w0 w1 w2 w3 w4 w5 w6 w7 up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity cclk

* Place the core, the counter's front and the capture
Xcore vdd vss inp inn code5 code4 code3 code2 code1 code0 half clk ph0 ph1 ph2 ph3 ph4 ph5 ctrl ola_core
Xcounter vdd vss clk up en sat skip rst_n strobe cclk up_s1 ola_counter_front
Xcapture vdd vss ctrl ph1 ph3 ph5 clk up up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity ola_capture

* Add the estimated wire loads
* The model's count has no nets here, so its loads are tied off.
Xwires vss up en sat skip rst_n strobe vss vss vss vss vss vss vss vss w0 w1 w2 w3 w4 w5 w6 w7 up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity ola_readout_wires
.ends ola_readout_mixed
