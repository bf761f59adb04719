* Sequencer with bridges and output buffers
.subckt ola_sequencer_io vdd vss clk rst_n start mode pt4 pt3 pt2 pt1 pt0 w7 w6 w5 w4 w3 w2 w1 w0
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity
+ drive up en sat cnt_rst_n strobe skip window idac5 idac4 idac3 idac2 idac1 idac0 half trim_error busy

* Load the inputs as one gate input each
Cbclk clk vss 2f
Cbrst rst_n vss 2f
Cbstart start vss 2f
Cbmode mode vss 2f
Cbpt4 pt4 vss 2f
Cbpt3 pt3 vss 2f
Cbpt2 pt2 vss 2f
Cbpt1 pt1 vss 2f
Cbpt0 pt0 vss 2f
Cbw7 w7 vss 2f
Cbw6 w6 vss 2f
Cbw5 w5 vss 2f
Cbw4 w4 vss 2f
Cbw3 w3 vss 2f
Cbw2 w2 vss 2f
Cbw1 w1 vss 2f
Cbw0 w0 vss 2f
Cbb0_p1 b0_p1 vss 2f
Cbb0_p3 b0_p3 vss 2f
Cbb0_p5 b0_p5 vss 2f
Cbb1_p1 b1_p1 vss 2f
Cbb1_p3 b1_p3 vss 2f
Cbb1_p5 b1_p5 vss 2f
Cbb2_p1 b2_p1 vss 2f
Cbb2_p3 b2_p3 vss 2f
Cbb2_p5 b2_p5 vss 2f
Cbb3_p1 b3_p1 vss 2f
Cbb3_p3 b3_p3 vss 2f
Cbb3_p5 b3_p5 vss 2f
Cbtr tr vss 2f
Cbtf tf vss 2f
Cbparity parity vss 2f

* Bridge into and out of the sequencer model
* The deck defines ola_sequencer_model and the bridge models, because only the deck knows
* the project's path.
Ain [clk rst_n start mode pt4 pt3 pt2 pt1 pt0 w7 w6 w5 w4 w3 w2 w1 w0
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity]
+ [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0
+ d_b0_p1 d_b0_p3 d_b0_p5 d_b1_p1 d_b1_p3 d_b1_p5 d_b2_p1 d_b2_p3 d_b2_p5 d_b3_p1 d_b3_p3 d_b3_p5 d_tr d_tf d_parity] ola_to_digital
Aseq [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0
+ d_b0_p1 d_b0_p3 d_b0_p5 d_b1_p1 d_b1_p3 d_b1_p5 d_b2_p1 d_b2_p3 d_b2_p5 d_b3_p1 d_b3_p3 d_b3_p5 d_tr d_tf d_parity]
+ [d_drive d_up d_en d_sat d_cnt_rst_n d_strobe d_skip d_window d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_half d_trim_error d_busy]
+ ola_sequencer_model
Aout [d_drive d_up d_en d_sat d_cnt_rst_n d_strobe d_skip d_window d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_half d_trim_error d_busy]
+ [a_drive a_up a_en a_sat a_cnt_rst_n a_strobe a_skip a_window a_i5 a_i4 a_i3 a_i2 a_i1 a_i0 a_half a_trim_error a_busy]
+ ola_to_analog

* Buffer the outputs
Xbdrive a_drive vss vss vdd vdd drive sky130_fd_sc_hd__buf_2
Xbup a_up vss vss vdd vdd up sky130_fd_sc_hd__buf_2
Xben a_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xbsat a_sat vss vss vdd vdd sat sky130_fd_sc_hd__buf_2
Xbcnt a_cnt_rst_n vss vss vdd vdd cnt_rst_n sky130_fd_sc_hd__buf_2
Xbstb a_strobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbskip a_skip vss vss vdd vdd skip sky130_fd_sc_hd__buf_2
Xbwin a_window vss vss vdd vdd window sky130_fd_sc_hd__buf_2
Xbi5 a_i5 vss vss vdd vdd idac5 sky130_fd_sc_hd__buf_2
Xbi4 a_i4 vss vss vdd vdd idac4 sky130_fd_sc_hd__buf_2
Xbi3 a_i3 vss vss vdd vdd idac3 sky130_fd_sc_hd__buf_2
Xbi2 a_i2 vss vss vdd vdd idac2 sky130_fd_sc_hd__buf_2
Xbi1 a_i1 vss vss vdd vdd idac1 sky130_fd_sc_hd__buf_2
Xbi0 a_i0 vss vss vdd vdd idac0 sky130_fd_sc_hd__buf_2
Xbhalf a_half vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xbterr a_trim_error vss vss vdd vdd trim_error sky130_fd_sc_hd__buf_2
Xbbusy a_busy vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
.ends ola_sequencer_io

* Sequencer and counter model for the trim search
.subckt ola_search_io vdd vss clk rst_n start mode pt4 pt3 pt2 pt1 pt0 cclk
+ drive idac5 idac4 idac3 idac2 idac1 idac0 half trim_error busy

* Load the inputs as one gate input each
Cbclk clk vss 2f
Cbrst rst_n vss 2f
Cbstart start vss 2f
Cbmode mode vss 2f
Cbpt4 pt4 vss 2f
Cbpt3 pt3 vss 2f
Cbpt2 pt2 vss 2f
Cbpt1 pt1 vss 2f
Cbpt0 pt0 vss 2f

* Bridge into and out of the sequencer and counter model
* The deck defines ola_search_model. The counter model is clocked by cclk, which comes from
* the counter's kit clock buffer.
Ain [clk rst_n start mode pt4 pt3 pt2 pt1 pt0 cclk]
+ [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_cclk] ola_to_digital
Aseq [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_cclk]
+ [d_drive d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_half d_trim_error d_busy]
+ ola_search_model
Aout [d_drive d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_half d_trim_error d_busy]
+ [a_drive a_i5 a_i4 a_i3 a_i2 a_i1 a_i0 a_half a_trim_error a_busy]
+ ola_to_analog

* Buffer the outputs
Xbdrive a_drive vss vss vdd vdd drive sky130_fd_sc_hd__buf_2
Xbi5 a_i5 vss vss vdd vdd idac5 sky130_fd_sc_hd__buf_2
Xbi4 a_i4 vss vss vdd vdd idac4 sky130_fd_sc_hd__buf_2
Xbi3 a_i3 vss vss vdd vdd idac3 sky130_fd_sc_hd__buf_2
Xbi2 a_i2 vss vss vdd vdd idac2 sky130_fd_sc_hd__buf_2
Xbi1 a_i1 vss vss vdd vdd idac1 sky130_fd_sc_hd__buf_2
Xbi0 a_i0 vss vss vdd vdd idac0 sky130_fd_sc_hd__buf_2
Xbhalf a_half vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xbterr a_trim_error vss vss vdd vdd trim_error sky130_fd_sc_hd__buf_2
Xbbusy a_busy vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
.ends ola_search_io
