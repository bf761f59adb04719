* Up/down counter and MSB latch
.subckt ola_counter vdd vss clk up en sat rst_n strobe q0 q1 q2 q3 q4 q5 q6 msb

* clock tree
Xclkbuf clk vss vss vdd vdd cclk sky130_fd_sc_hd__clkbuf_4 $ one stage drives 11 flops, keeps the CCO's own load to one input

* direction and enable synchronisers, cleared with the counter
Xup1 cclk up rst_n vss vss vdd vdd up_s1 sky130_fd_sc_hd__dfrtp_1 $ first flop decides which edges count
Xup2 cclk up_s1 rst_n vss vss vdd vdd up_s sky130_fd_sc_hd__dfrtp_2 $ drives six xnor inputs
Xen1 cclk en rst_n vss vss vdd vdd en_s1 sky130_fd_sc_hd__dfrtp_1 $ first flop decides which edges count
Xen2 cclk en_s1 rst_n vss vss vdd vdd en_s sky130_fd_sc_hd__dfrtp_1 $ one gate load

* count enable, stopped at 64 during the search
Xsatn sat q6 vss vss vdd vdd satn sky130_fd_sc_hd__nand2_1 $ low once 64 is reached with sat high
Xce en_s satn vss vss vdd vdd ce sky130_fd_sc_hd__and2_2 $ fans out to seven toggle gates

* bits that carry in the counting direction
Xx0 q0 up_s vss vss vdd vdd x0 sky130_fd_sc_hd__xnor2_1 $ high when bit 0 passes the carry
Xx1 q1 up_s vss vss vdd vdd x1 sky130_fd_sc_hd__xnor2_1
Xx2 q2 up_s vss vss vdd vdd x2 sky130_fd_sc_hd__xnor2_1
Xx3 q3 up_s vss vss vdd vdd x3 sky130_fd_sc_hd__xnor2_1
Xx4 q4 up_s vss vss vdd vdd x4 sky130_fd_sc_hd__xnor2_1
Xx5 q5 up_s vss vss vdd vdd x5 sky130_fd_sc_hd__xnor2_1

* two-level carry look-ahead, so the 250 MHz budget at ss_hot holds
Xg01 x0 x1 vss vss vdd vdd g01 sky130_fd_sc_hd__and2_1 $ pair term
Xg23 x2 x3 vss vss vdd vdd g23 sky130_fd_sc_hd__and2_1 $ pair term
Xg45 x4 x5 vss vss vdd vdd g45 sky130_fd_sc_hd__and2_1 $ pair term
Xt1 ce x0 vss vss vdd vdd t1 sky130_fd_sc_hd__and2_1
Xt2 ce x0 x1 vss vss vdd vdd t2 sky130_fd_sc_hd__and3_1
Xt3 ce x0 x1 x2 vss vss vdd vdd t3 sky130_fd_sc_hd__and4_1
Xt4 ce g01 g23 vss vss vdd vdd t4 sky130_fd_sc_hd__and3_1
Xt5 ce g01 g23 x4 vss vss vdd vdd t5 sky130_fd_sc_hd__and4_1
Xt6 ce g01 g23 g45 vss vss vdd vdd t6 sky130_fd_sc_hd__and4_1

* toggle flops
Xd0 q0 ce vss vss vdd vdd d0 sky130_fd_sc_hd__xor2_1
Xd1 q1 t1 vss vss vdd vdd d1 sky130_fd_sc_hd__xor2_1
Xd2 q2 t2 vss vss vdd vdd d2 sky130_fd_sc_hd__xor2_1
Xd3 q3 t3 vss vss vdd vdd d3 sky130_fd_sc_hd__xor2_1
Xd4 q4 t4 vss vss vdd vdd d4 sky130_fd_sc_hd__xor2_1
Xd5 q5 t5 vss vss vdd vdd d5 sky130_fd_sc_hd__xor2_1
Xd6 q6 t6 vss vss vdd vdd d6 sky130_fd_sc_hd__xor2_1
Xq0 cclk d0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1 $ fanout of three with the read-out port
Xq1 cclk d1 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xq2 cclk d2 rst_n vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
Xq3 cclk d3 rst_n vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
Xq4 cclk d4 rst_n vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
Xq5 cclk d5 rst_n vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
Xq6 cclk d6 rst_n vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1

* MSB latch, in the sequencer's clock domain
Xmsb strobe q6 vss vss vdd vdd msb sky130_fd_sc_hd__dfxtp_1 $ no reset, so the strobe alone writes it
.ends ola_counter
