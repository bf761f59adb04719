* Up/down counter and MSB latch
.subckt ola_counter vdd vss clk up en sat rst_n strobe q0 q1 q2 q3 q4 q5 q6 msb

* Buffer the counter clock
Xclkbuf clk vss vss vdd vdd cclk sky130_fd_sc_hd__clkbuf_4 $ one stage drives 11 flops, keeps the CCO's own load to one input

* Synchronise direction and enable, cleared with the counter
Xup1 cclk up rst_n vss vss vdd vdd up_s1 sky130_fd_sc_hd__dfrtp_1 $ minimum drive, one flop input
Xup2 cclk up_s1 rst_n vss vss vdd vdd up_s sky130_fd_sc_hd__dfrtp_2 $ drives six xnor inputs
Xen1 cclk en rst_n vss vss vdd vdd en_s1 sky130_fd_sc_hd__dfrtp_1 $ minimum drive, one flop input
Xen2 cclk en_s1 rst_n vss vss vdd vdd en_s sky130_fd_sc_hd__dfrtp_1 $ one gate load

* Gate the count, stopping at 64 while sat is high
Xsatn sat q6 vss vss vdd vdd satn sky130_fd_sc_hd__nand2_1 $ one gate load
Xce en_s satn vss vss vdd vdd ce sky130_fd_sc_hd__and2_2 $ fans out to seven toggle gates

* Find the bits that pass the carry
Xx0 q0 up_s vss vss vdd vdd x0 sky130_fd_sc_hd__xnor2_1 $ four gate inputs
Xx1 q1 up_s vss vss vdd vdd x1 sky130_fd_sc_hd__xnor2_1 $ three gate inputs
Xx2 q2 up_s vss vss vdd vdd x2 sky130_fd_sc_hd__xnor2_1 $ two gate inputs
Xx3 q3 up_s vss vss vdd vdd x3 sky130_fd_sc_hd__xnor2_1 $ one gate load
Xx4 q4 up_s vss vss vdd vdd x4 sky130_fd_sc_hd__xnor2_1 $ two gate inputs
Xx5 q5 up_s vss vss vdd vdd x5 sky130_fd_sc_hd__xnor2_1 $ one gate load

* Look ahead on the carry
* Two levels of look-ahead keep the toggle terms within the 250 MHz budget at ss_hot.
Xg01 x0 x1 vss vss vdd vdd g01 sky130_fd_sc_hd__and2_1 $ pair term into three gates
Xg23 x2 x3 vss vss vdd vdd g23 sky130_fd_sc_hd__and2_1 $ pair term into three gates
Xg45 x4 x5 vss vss vdd vdd g45 sky130_fd_sc_hd__and2_1 $ pair term into one gate
Xt1 ce x0 vss vss vdd vdd t1 sky130_fd_sc_hd__and2_1 $ one xor input
Xt2 ce x0 x1 vss vss vdd vdd t2 sky130_fd_sc_hd__and3_1 $ one xor input
Xt3 ce x0 x1 x2 vss vss vdd vdd t3 sky130_fd_sc_hd__and4_1 $ one xor input
Xt4 ce g01 g23 vss vss vdd vdd t4 sky130_fd_sc_hd__and3_1 $ one xor input
Xt5 ce g01 g23 x4 vss vss vdd vdd t5 sky130_fd_sc_hd__and4_1 $ one xor input
Xt6 ce g01 g23 g45 vss vss vdd vdd t6 sky130_fd_sc_hd__and4_1 $ one xor input

* Toggle and register the bits
Xd0 q0 ce vss vss vdd vdd d0 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd1 q1 t1 vss vss vdd vdd d1 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd2 q2 t2 vss vss vdd vdd d2 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd3 q3 t3 vss vss vdd vdd d3 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd4 q4 t4 vss vss vdd vdd d4 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd5 q5 t5 vss vss vdd vdd d5 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd6 q6 t6 vss vss vdd vdd d6 sky130_fd_sc_hd__xor2_1 $ one flop input
Xq0 cclk d0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1 $ fanout of three with the read-out port
Xq1 cclk d1 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1 $ fanout of three with the read-out port
Xq2 cclk d2 rst_n vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1 $ fanout of three with the read-out port
Xq3 cclk d3 rst_n vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1 $ fanout of three with the read-out port
Xq4 cclk d4 rst_n vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1 $ fanout of three with the read-out port
Xq5 cclk d5 rst_n vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1 $ fanout of three with the read-out port
Xq6 cclk d6 rst_n vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1 $ fanout of four with the read-out port and the MSB latch

* Latch the MSB on the sequencer's strobe
Xmsb strobe q6 vss vss vdd vdd msb sky130_fd_sc_hd__dfxtp_1 $ read-out port only, no reset so the strobe alone writes it
.ends ola_counter
