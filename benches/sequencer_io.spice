* Sequencer with bridges and output buffers

* Load the sequencer's control and capture inputs as one gate input each
.subckt ola_sequencer_inputs vdd vss clk rst_n start mode pt4 pt3 pt2 pt1 pt0 tl tc5 tc4 tc3 tc2 tc1 tc0
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity
Cbclk clk vss 2f
Cbrst_n rst_n vss 2f
Cbstart start vss 2f
Cbmode mode vss 2f
Cbpt4 pt4 vss 2f
Cbpt3 pt3 vss 2f
Cbpt2 pt2 vss 2f
Cbpt1 pt1 vss 2f
Cbpt0 pt0 vss 2f
Cbtl tl vss 2f
Cbtc5 tc5 vss 2f
Cbtc4 tc4 vss 2f
Cbtc3 tc3 vss 2f
Cbtc2 tc2 vss 2f
Cbtc1 tc1 vss 2f
Cbtc0 tc0 vss 2f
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
.ends ola_sequencer_inputs

* Buffer the sequencer's outputs into kit cells on its own supply
.subckt ola_sequencer_outputs vdd vss a_drive a_up a_en a_sat a_cnt_rst_n a_strobe a_skip a_window
+ a_i5 a_i4 a_i3 a_i2 a_i1 a_i0 a_half a_trim_error a_busy
+ drive up en sat cnt_rst_n strobe skip window idac5 idac4 idac3 idac2 idac1 idac0 half trim_error
+ busy
Xbdrive a_drive vss vss vdd vdd drive sky130_fd_sc_hd__buf_2
Xbup a_up vss vss vdd vdd up sky130_fd_sc_hd__buf_2
Xben a_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xbsat a_sat vss vss vdd vdd sat sky130_fd_sc_hd__buf_2
Xbcnt_rst_n a_cnt_rst_n vss vss vdd vdd cnt_rst_n sky130_fd_sc_hd__buf_2
Xbstrobe a_strobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbskip a_skip vss vss vdd vdd skip sky130_fd_sc_hd__buf_2
Xbwindow a_window vss vss vdd vdd window sky130_fd_sc_hd__buf_2
Xbidac5 a_i5 vss vss vdd vdd idac5 sky130_fd_sc_hd__buf_2
Xbidac4 a_i4 vss vss vdd vdd idac4 sky130_fd_sc_hd__buf_2
Xbidac3 a_i3 vss vss vdd vdd idac3 sky130_fd_sc_hd__buf_2
Xbidac2 a_i2 vss vss vdd vdd idac2 sky130_fd_sc_hd__buf_2
Xbidac1 a_i1 vss vss vdd vdd idac1 sky130_fd_sc_hd__buf_2
Xbidac0 a_i0 vss vss vdd vdd idac0 sky130_fd_sc_hd__buf_2
Xbhalf a_half vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xbtrim_error a_trim_error vss vss vdd vdd trim_error sky130_fd_sc_hd__buf_2
Xbbusy a_busy vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
.ends ola_sequencer_outputs

* Sequencer with the transistor counter's word
* The deck defines ola_sequencer_model and the bridge models, because only the deck knows
* the project's path.
.subckt ola_sequencer_io vdd vss clk rst_n start mode pt4 pt3 pt2 pt1 pt0 tl tc5 tc4 tc3 tc2 tc1 tc0
+ w7 w6 w5 w4 w3 w2 w1 w0 b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr
+ tf parity
+ drive up en sat cnt_rst_n strobe skip window idac5 idac4 idac3 idac2 idac1 idac0 half trim_error
+ busy
Xin vdd vss clk rst_n start mode pt4 pt3 pt2 pt1 pt0 tl tc5 tc4 tc3 tc2 tc1 tc0 b0_p1 b0_p3 b0_p5
+ b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity ola_sequencer_inputs
Cbw7 w7 vss 2f
Cbw6 w6 vss 2f
Cbw5 w5 vss 2f
Cbw4 w4 vss 2f
Cbw3 w3 vss 2f
Cbw2 w2 vss 2f
Cbw1 w1 vss 2f
Cbw0 w0 vss 2f
Ain [clk rst_n start mode pt4 pt3 pt2 pt1 pt0 tl tc5 tc4 tc3 tc2 tc1 tc0 w7 w6 w5 w4 w3 w2 w1 w0
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity]
+ [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_tl d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_b0_p1 d_b0_p3 d_b0_p5 d_b1_p1 d_b1_p3 d_b1_p5 d_b2_p1
+ d_b2_p3 d_b2_p5 d_b3_p1 d_b3_p3 d_b3_p5 d_tr d_tf d_parity] ola_to_digital
Aseq [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_tl d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_b0_p1 d_b0_p3 d_b0_p5 d_b1_p1 d_b1_p3 d_b1_p5 d_b2_p1
+ d_b2_p3 d_b2_p5 d_b3_p1 d_b3_p3 d_b3_p5 d_tr d_tf d_parity]
+ [d_drive d_up d_en d_sat d_cnt_rst_n d_strobe d_skip d_window d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_half
+ d_trim_error d_busy] ola_sequencer_model
Aout [d_drive d_up d_en d_sat d_cnt_rst_n d_strobe d_skip d_window d_i5 d_i4 d_i3 d_i2 d_i1 d_i0
+ d_half d_trim_error d_busy]
+ [a_drive a_up a_en a_sat a_cnt_rst_n a_strobe a_skip a_window a_i5 a_i4 a_i3 a_i2 a_i1 a_i0 a_half
+ a_trim_error a_busy] ola_to_analog
Xout vdd vss a_drive a_up a_en a_sat a_cnt_rst_n a_strobe a_skip a_window a_i5 a_i4 a_i3 a_i2 a_i1
+ a_i0 a_half a_trim_error a_busy
+ drive up en sat cnt_rst_n strobe skip window idac5 idac4 idac3 idac2 idac1 idac0 half trim_error
+ busy ola_sequencer_outputs
.ends ola_sequencer_io

* Sequencer with the counter's cycle-true model behind the counter's transistor clock path
* The model takes the counter clock at cclk and the first direction flop's output at up_s1, and
* sends out its word, count enable and synchronised direction for the bench to read.
.subckt ola_whole_io vdd vss clk rst_n start mode pt4 pt3 pt2 pt1 pt0 tl tc5 tc4 tc3 tc2 tc1 tc0
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity cclk up_s1
+ drive up en sat cnt_rst_n strobe skip window idac5 idac4 idac3 idac2 idac1 idac0 half trim_error
+ busy w7 w6 w5 w4 w3 w2 w1 w0 ce up_s
Xin vdd vss clk rst_n start mode pt4 pt3 pt2 pt1 pt0 tl tc5 tc4 tc3 tc2 tc1 tc0 b0_p1 b0_p3 b0_p5
+ b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity ola_sequencer_inputs
Cbcclk cclk vss 2f
Cbup_s1 up_s1 vss 2f
Ain [clk rst_n start mode pt4 pt3 pt2 pt1 pt0 tl tc5 tc4 tc3 tc2 tc1 tc0 b0_p1 b0_p3 b0_p5 b1_p1
+ b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity cclk up_s1]
+ [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_tl d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0
+ d_b0_p1 d_b0_p3 d_b0_p5 d_b1_p1 d_b1_p3 d_b1_p5 d_b2_p1 d_b2_p3 d_b2_p5 d_b3_p1 d_b3_p3 d_b3_p5
+ d_tr d_tf d_parity d_cclk d_up_s1] ola_to_digital
Aseq [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_tl d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0
+ d_b0_p1 d_b0_p3 d_b0_p5 d_b1_p1 d_b1_p3 d_b1_p5 d_b2_p1 d_b2_p3 d_b2_p5 d_b3_p1 d_b3_p3 d_b3_p5
+ d_tr d_tf d_parity d_cclk d_up_s1]
+ [d_drive d_up d_en d_sat d_cnt_rst_n d_strobe d_skip d_window d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_half
+ d_trim_error d_busy d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_ce d_up_s] ola_whole_model
Aout [d_drive d_up d_en d_sat d_cnt_rst_n d_strobe d_skip d_window d_i5 d_i4 d_i3 d_i2 d_i1 d_i0
+ d_half d_trim_error d_busy]
+ [a_drive a_up a_en a_sat a_cnt_rst_n a_strobe a_skip a_window a_i5 a_i4 a_i3 a_i2 a_i1 a_i0 a_half
+ a_trim_error a_busy] ola_to_analog
Xout vdd vss a_drive a_up a_en a_sat a_cnt_rst_n a_strobe a_skip a_window a_i5 a_i4 a_i3 a_i2 a_i1
+ a_i0 a_half a_trim_error a_busy
+ drive up en sat cnt_rst_n strobe skip window idac5 idac4 idac3 idac2 idac1 idac0 half trim_error
+ busy ola_sequencer_outputs

* Bring out the model's counter for the bench alone
Aprobe [d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_ce d_up_s]
+ [w7 w6 w5 w4 w3 w2 w1 w0 ce up_s] ola_to_analog
Cpw7 w7 vss 5f
Cpw6 w6 vss 5f
Cpw5 w5 vss 5f
Cpw4 w4 vss 5f
Cpw3 w3 vss 5f
Cpw2 w2 vss 5f
Cpw1 w1 vss 5f
Cpw0 w0 vss 5f
Cpce ce vss 5f
Cpup_s up_s vss 5f
.ends ola_whole_io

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
