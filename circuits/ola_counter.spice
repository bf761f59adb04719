* Up/down counter and word latch
.subckt ola_counter vdd vss clk up en sat skip rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7 w0 w1 w2 w3 w4 w5 w6 w7 up_s1

* Gate and buffer the counter clock
* The gate stops the whole counter while it is held in reset. Its latch is open while clk is low,
* so a reset released near a rising edge can give one short clock pulse at most, and at that
* pulse every counting flop has its D equal to its Q.
Xgate clk rst_n vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1 $ one input on the CCO's clock, drives the trunk alone
Xclkbuf gclk vss vss vdd vdd ctree sky130_fd_sc_hd__clkbuf_4 $ drives the two leaves and nothing else
Xcclk ctree vss vss vdd vdd cclk sky130_fd_sc_hd__clkbuf_4 $ four counter and control flops plus the two clock gates
Xsclk ctree vss vss vdd vdd sclk sky130_fd_sc_hd__clkbuf_4 $ eight synchroniser flops, near the cclk leaf's load

* Clock bits 2 to 7 only when the count carries into bit 2
* Every toggle term above bit 1 holds t2, so a masked edge would leave those bits as they are.
* The gate's latch is open while cclk is low and closes at its rising edge, after t2 has
* settled. The gate hangs on the cclk leaf rather than the trunk, so the synchroniser leaf and
* up_s1 keep their timing, and bits 2 to 7 take their edge a gate's delay after bits 0 and 1,
* well within the clock-to-Q and three gates between them.
Xugate cclk t2 vss vss vdd vdd uclk sky130_fd_sc_hd__dlclkp_2 $ six flop clocks, an edge as sharp as a leaf's

* Synchronise direction, cleared with the counter
Xup1 sclk up rst_n vss vss vdd vdd up_s1 sky130_fd_sc_hd__dfrtp_1 $ one flop input and the up_s1 port
Xup2 sclk up_s1 rst_n vss vss vdd vdd up_s sky130_fd_sc_hd__dfrtp_2 $ drives seven xnor inputs

* Synchronise the strobe and find its rising edge
Xst1 sclk strobe rst_n vss vss vdd vdd strobe_s1 sky130_fd_sc_hd__dfrtp_1 $ minimum drive, one flop input
Xst2 sclk strobe_s1 rst_n vss vss vdd vdd strobe_s sky130_fd_sc_hd__dfrtp_1 $ one flop input and one gate input
Xst3 sclk strobe_s rst_n vss vss vdd vdd strobe_d sky130_fd_sc_hd__dfrtp_1 $ one gate input
Xtake strobe_d strobe_s vss vss vdd vdd take sky130_fd_sc_hd__and2b_1 $ mux select and one flop input

* Synchronise skip and mask one edge after each change
Xsk1 sclk skip rst_n vss vss vdd vdd skip_s1 sky130_fd_sc_hd__dfrtp_1 $ minimum drive, one flop input
Xsk2 sclk skip_s1 rst_n vss vss vdd vdd skip_s sky130_fd_sc_hd__dfrtp_1 $ one flop input and one gate input
Xsk3 sclk skip_s rst_n vss vss vdd vdd skip_d sky130_fd_sc_hd__dfrtp_1 $ one gate input
Xmask skip_s skip_d vss vss vdd vdd mask sky130_fd_sc_hd__xor2_1 $ one gate input

* Load run from the enable at the strobe and open the word latch
* The enable needs no synchroniser of its own, because the sequencer holds it for at least one
* of its clocks before the strobe rises, and the strobe's synchroniser then takes two more CCO
* edges before the mux selects it.
Xrunmux run en take vss vss vdd vdd run_d sky130_fd_sc_hd__mux2_1 $ one flop input
Xrun cclk run_d rst_n vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1 $ one mux input and one gate input
Xlatch cclk take rst_n vss vss vdd vdd latch sky130_fd_sc_hd__dfrtp_1 $ clock gate input only

* Gate the count, stopping at 64 while sat is high
Xsatn sat q6 vss vss vdd vdd satn sky130_fd_sc_hd__nand2_1 $ one gate input
Xce mask run satn vss vss vdd vdd ce sky130_fd_sc_hd__and3b_2 $ fans out to eight toggle gates

* Find the bits that pass the carry
Xx0 q0 up_s vss vss vdd vdd x0 sky130_fd_sc_hd__xnor2_1 $ four gate inputs
Xx1 q1 up_s vss vss vdd vdd x1 sky130_fd_sc_hd__xnor2_1 $ three gate inputs
Xx2 q2 up_s vss vss vdd vdd x2 sky130_fd_sc_hd__xnor2_1 $ two gate inputs
Xx3 q3 up_s vss vss vdd vdd x3 sky130_fd_sc_hd__xnor2_1 $ one gate input
Xx4 q4 up_s vss vss vdd vdd x4 sky130_fd_sc_hd__xnor2_1 $ three gate inputs
Xx5 q5 up_s vss vss vdd vdd x5 sky130_fd_sc_hd__xnor2_1 $ two gate inputs
Xx6 q6 up_s vss vss vdd vdd x6 sky130_fd_sc_hd__xnor2_1 $ one gate input

* Look ahead on the carry
* Two levels of look-ahead keep every toggle term within the 400 MHz budget at ss_hot.
Xg01 x0 x1 vss vss vdd vdd g01 sky130_fd_sc_hd__and2_1 $ pair term into four gates
Xg23 x2 x3 vss vss vdd vdd g23 sky130_fd_sc_hd__and2_1 $ pair term into four gates
Xg45 x4 x5 vss vss vdd vdd g45 sky130_fd_sc_hd__and2_1 $ pair term into one gate
Xg46 x4 x5 x6 vss vss vdd vdd g46 sky130_fd_sc_hd__and3_1 $ triple term into one gate
Xt1 ce x0 vss vss vdd vdd t1 sky130_fd_sc_hd__and2_1 $ one xor input
Xt2 ce x0 x1 vss vss vdd vdd t2 sky130_fd_sc_hd__and3_1 $ one xor input and the upper clock gate
Xt3 ce x0 x1 x2 vss vss vdd vdd t3 sky130_fd_sc_hd__and4_1 $ one xor input
Xt4 ce g01 g23 vss vss vdd vdd t4 sky130_fd_sc_hd__and3_1 $ one xor input
Xt5 ce g01 g23 x4 vss vss vdd vdd t5 sky130_fd_sc_hd__and4_1 $ one xor input
Xt6 ce g01 g23 g45 vss vss vdd vdd t6 sky130_fd_sc_hd__and4_1 $ one xor input
Xt7 ce g01 g23 g46 vss vss vdd vdd t7 sky130_fd_sc_hd__and4_1 $ one xor input

* Toggle and register the bits
Xd0 q0 ce vss vss vdd vdd d0 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd1 q1 t1 vss vss vdd vdd d1 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd2 q2 t2 vss vss vdd vdd d2 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd3 q3 t3 vss vss vdd vdd d3 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd4 q4 t4 vss vss vdd vdd d4 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd5 q5 t5 vss vss vdd vdd d5 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd6 q6 t6 vss vss vdd vdd d6 sky130_fd_sc_hd__xor2_1 $ one flop input
Xd7 q7 t7 vss vss vdd vdd d7 sky130_fd_sc_hd__xor2_1 $ one flop input
Xq0 cclk d0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1 $ three gate inputs, the word flop and the port
Xq1 cclk d1 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1 $ two gate inputs, the word flop and the port
Xq2 uclk d2 rst_n vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1 $ two gate inputs, the word flop and the port
Xq3 uclk d3 rst_n vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1 $ two gate inputs, the word flop and the port
Xq4 uclk d4 rst_n vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1 $ two gate inputs, the word flop and the port
Xq5 uclk d5 rst_n vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1 $ two gate inputs, the word flop and the port
Xq6 uclk d6 rst_n vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1 $ three gate inputs, the word flop and the port
Xq7 uclk d7 rst_n vss vss vdd vdd q7 sky130_fd_sc_hd__dfrtp_1 $ one gate input, the word flop and the port

* Gate the word clock on the falling edge while latch is high
* The gate's latch is open while cclk is high, so latch settles before the falling edge.
Xclkn cclk vss vss vdd vdd cclk_n sky130_fd_sc_hd__clkinv_1 $ one clock gate input
Xwgate cclk_n latch vss vss vdd vdd wclk sky130_fd_sc_hd__dlclkp_2 $ clocks eight word flops

* Hold the word
* The word flops have no reset, so a reset leaves the last word in place.
Xw0 wclk q0 vss vss vdd vdd w0 sky130_fd_sc_hd__dfxtp_1 $ read-out port only
Xw1 wclk q1 vss vss vdd vdd w1 sky130_fd_sc_hd__dfxtp_1 $ read-out port only
Xw2 wclk q2 vss vss vdd vdd w2 sky130_fd_sc_hd__dfxtp_1 $ read-out port only
Xw3 wclk q3 vss vss vdd vdd w3 sky130_fd_sc_hd__dfxtp_1 $ read-out port only
Xw4 wclk q4 vss vss vdd vdd w4 sky130_fd_sc_hd__dfxtp_1 $ read-out port only
Xw5 wclk q5 vss vss vdd vdd w5 sky130_fd_sc_hd__dfxtp_1 $ read-out port only
Xw6 wclk q6 vss vss vdd vdd w6 sky130_fd_sc_hd__dfxtp_1 $ read-out port only
Xw7 wclk q7 vss vss vdd vdd w7 sky130_fd_sc_hd__dfxtp_1 $ read-out port only
.ends ola_counter
