* Sequencer with bridges and buffers
.subckt ola_sequencer_io vdd vss clk rst_n start mode pt4 pt3 pt2 pt1 pt0 msb
+ drive up en sat cnt_rst_n strobe idac5 idac4 idac3 idac2 idac1 idac0 half trim_error busy

* Buffer the inputs
Xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
Xbrst rst_n vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_2
Xbstart start vss vss vdd vdd start_b sky130_fd_sc_hd__buf_2
Xbmode mode vss vss vdd vdd mode_b sky130_fd_sc_hd__buf_2
Xbpt4 pt4 vss vss vdd vdd pt4_b sky130_fd_sc_hd__buf_2
Xbpt3 pt3 vss vss vdd vdd pt3_b sky130_fd_sc_hd__buf_2
Xbpt2 pt2 vss vss vdd vdd pt2_b sky130_fd_sc_hd__buf_2
Xbpt1 pt1 vss vss vdd vdd pt1_b sky130_fd_sc_hd__buf_2
Xbpt0 pt0 vss vss vdd vdd pt0_b sky130_fd_sc_hd__buf_2
Xbmsb msb vss vss vdd vdd msb_b sky130_fd_sc_hd__buf_2

* Bridge into and out of the sequencer model
* The deck defines ola_sequencer_model and the bridge models, because only the deck knows
* the project's path.
Ain [clk_b rst_b start_b mode_b pt4_b pt3_b pt2_b pt1_b pt0_b msb_b]
+ [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_msb] ola_to_digital
Aseq [d_clk d_rst d_start d_mode d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_msb]
+ [d_drive d_up d_en d_sat d_cnt_rst_n d_strobe d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_half d_trim_error d_busy]
+ ola_sequencer_model
Aout [d_drive d_up d_en d_sat d_cnt_rst_n d_strobe d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_half d_trim_error d_busy]
+ [a_drive a_up a_en a_sat a_cnt_rst_n a_strobe a_i5 a_i4 a_i3 a_i2 a_i1 a_i0 a_half a_trim_error a_busy]
+ ola_to_analog

* Buffer the outputs
Xbdrive a_drive vss vss vdd vdd drive sky130_fd_sc_hd__buf_2
Xbup a_up vss vss vdd vdd up sky130_fd_sc_hd__buf_2
Xben a_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xbsat a_sat vss vss vdd vdd sat sky130_fd_sc_hd__buf_2
Xbcnt a_cnt_rst_n vss vss vdd vdd cnt_rst_n sky130_fd_sc_hd__buf_2
Xbstb a_strobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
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

* Buffer the inputs
Xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
Xbrst rst_n vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_2
Xbstart start vss vss vdd vdd start_b sky130_fd_sc_hd__buf_2
Xbmode mode vss vss vdd vdd mode_b sky130_fd_sc_hd__buf_2
Xbpt4 pt4 vss vss vdd vdd pt4_b sky130_fd_sc_hd__buf_2
Xbpt3 pt3 vss vss vdd vdd pt3_b sky130_fd_sc_hd__buf_2
Xbpt2 pt2 vss vss vdd vdd pt2_b sky130_fd_sc_hd__buf_2
Xbpt1 pt1 vss vss vdd vdd pt1_b sky130_fd_sc_hd__buf_2
Xbpt0 pt0 vss vss vdd vdd pt0_b sky130_fd_sc_hd__buf_2

* Bridge into and out of the sequencer and counter model
* The deck defines ola_search_model. The counter model is clocked by cclk, which comes from
* the counter's kit clock buffer.
Ain [clk_b rst_b start_b mode_b pt4_b pt3_b pt2_b pt1_b pt0_b cclk]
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
