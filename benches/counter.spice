Counter at 400 MHz and on the CCO's sweep, with strobes and skips

* Set the schedule
* The second part runs on the sequencer's 75 MHz grid. Its count starts with the CCO below
* 90 MHz at every corner, and a current ramp then takes the CCO above 240 MHz. Words are taken
* and skip toggles from the middle of the ramp on, and the count turns down at its top.
.param per1=2.5n
.param pseq={1/75meg}
.param t2=480n
.param tseq={t2 + 1.7n}
.param tcco=400n
.param thand=471n
.param tramp={tseq + 5*pseq}
.param tword={tseq + 8*pseq}
.param tskip={tseq + 9*pseq}
.param tdown={tseq + 16*pseq}
.param tidle={tseq + 20*pseq}
.param tstop={tseq + 21*pseq}
.param ramp=80n
.param ilow=7u
.param ihigh=36u

* Ramp the supply and step the controls
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd} 240n {vdd} 240.1n 0 245n 0 245.1n {vdd}
+ 470n {vdd} 470.1n 0 475n 0 475.1n {vdd})
Ven en_src 0 pwl(0 0 6.25n 0 6.35n {vdd} 126.25n {vdd} 126.35n 0 146.25n 0 146.35n {vdd}
+ 196.25n {vdd} 196.35n 0 246.25n 0 246.35n {vdd} 426.25n {vdd} 426.35n 0 470n 0 470.1n {vdd}
+ {tidle} {vdd} {tidle+100p} 0)
Vup up_src 0 pwl(0 {vdd} 146.25n {vdd} 146.35n 0 238n 0 238.1n {vdd} {tdown} {vdd} {tdown+100p} 0)
Vsat sat_src 0 pwl(0 0 238n 0 238.1n {vdd} 470n {vdd} 470.1n 0)

* Strobe to start and stop each count, at mid-cycle in the first part
* The second part's starting and stopping strobes last two sequencer clocks, so that the
* synchroniser catches the first at the CCO's lowest frequency.
Vstb1 strobe_a 0 pwl(0 0 11.25n 0 11.35n {vdd} 21.25n {vdd} 21.35n 0
+ 136.25n 0 136.35n {vdd} 146.25n {vdd} 146.35n 0 156.25n 0 156.35n {vdd} 166.25n {vdd} 166.35n 0
+ 206.25n 0 206.35n {vdd} 216.25n {vdd} 216.35n 0 256.25n 0 256.35n {vdd} 266.25n {vdd} 266.35n 0
+ 436.25n 0 436.35n {vdd} 446.25n {vdd} 446.35n 0)
Vstb2 strobe_b strobe_a pwl(0 0 {tseq} 0 {tseq+100p} {vdd} {tseq+2*pseq} {vdd} {tseq+2*pseq+100p} 0
+ {tstop} 0 {tstop+100p} {vdd} {tstop+2*pseq} {vdd} {tstop+2*pseq+100p} 0)

* Take six words and toggle skip six times on the sequencer's grid
Vstb3 strobe_src strobe_b pulse(0 {vdd} {tword} 100p 100p {pseq} {2*pseq} 6)
Vskip skip_src 0 pulse(0 {vdd} {tskip} 100p 100p {pseq} {2*pseq} 3)

* Clock at 400 MHz from a pulse source
* This clock is above the fastest search trial, to show margin on the carry and saturation
* paths. It stops before the second reset.
Vclk1 clk_src 0 pulse(0 {vdd} 5n 60p 60p 1.19n {per1} 186)
Rclk clk_src clk_in 50
Xclkb clk_in 0 0 vdd vdd clk_pulse sky130_fd_sc_hd__clkbuf_4

* Sweep the CCO's control current
* The ring stands still without current through most of the first part, and is started 80 ns
* before the second, because its first cycles from rest take about 40 ns.
Ictrl ctrl 0 pwl(0 0 {tcco} 0 {tcco+1n} {ilow} {tramp} {ilow} {tramp+ramp} {ihigh})
Xcco vdd 0 ctrl clk ph0 ph1 ph2 ph3 ph4 ph5 ola_cco

* Hand the counter's clock from the pulse source to the CCO
* Both switches change once, in the reset between the parts. On, each is 1 ohm in series
* with a driver of several kilohms, so the CCO drives the counter's clock pin as in the readout.
.model handover sw vt=0.5 vh=0 ron=1 roff=1e12
Vpulse_on pulse_on 0 pwl(0 1 {thand} 1 {thand+100p} 0)
Vcco_on cco_on 0 pwl(0 0 {thand} 0 {thand+100p} 1)
Spulse clk_pulse clk_dut pulse_on 0 handover
Scco clk clk_dut cco_on 0 handover

* Add the readout's wire loads on the clock, phases and ctrl
Cw_clk clk 0 10f
Cw_ctrl ctrl 0 10f
Cw_ph0 ph0 0 5f
Cw_ph1 ph1 0 5f
Cw_ph2 ph2 0 5f
Cw_ph3 ph3 0 5f
Cw_ph4 ph4 0 5f
Cw_ph5 ph5 0 5f

* Load the clock, phases and ctrl with the capture's own input devices, held idle
* The capture's window is held low, so its phase gates and clock gate see every edge at their
* inputs and pass none on. Its bias leg is the only gate it puts on ctrl.
Xgated1 ph1 0 0 0 vdd vdd gated1_n sky130_fd_sc_hd__nand2_1
Xgated3 ph3 0 0 0 vdd vdd gated3_n sky130_fd_sc_hd__nand2_1
Xgated5 ph5 0 0 0 vdd vdd gated5_n sky130_fd_sc_hd__nand2_1
Xclock clk 0 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
Xpleg capture_nbias ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xndiode capture_nbias capture_nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer the controls
Xb1 rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xb2 en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xb3 up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xb4 sat_src 0 0 vdd vdd sat sky130_fd_sc_hd__buf_2
Xb5 strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xb6 skip_src 0 0 vdd vdd skip sky130_fd_sc_hd__buf_2

* Bypass quiet devices, as the whole-circuit benches do
.option bypass=1

* Load the counter's read-out ports
Xdut vdd 0 clk_dut up en sat skip rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7 w0 w1 w2 w3 w4 w5 w6 w7 up_s1
+ ola_counter
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f
Cw0 w0 0 10f
Cw1 w1 0 10f
Cw2 w2 0 10f
Cw3 w3 0 10f
Cw4 w4 0 10f
Cw5 w5 0 10f
Cw6 w6 0 10f
Cw7 w7 0 10f
Cup up_s1 0 10f

.control
set num_threads=1
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
save v(clk) v(rst_n) v(strobe) v(skip) v(xdut.cclk) v(xdut.strobe_s1) v(xdut.wclk) v(xdut.run) v(xdut.ce) v(xdut.up_s)
echo "counter bench: transient to 790 ns"
tran 100p 790n
write counter.raw

* Decode the count, unsigned
meas tran vddf find v(vdd) at=460n
let vth = vddf/2
let count = (v(q0) gt vth) + 2*(v(q1) gt vth) + 4*(v(q2) gt vth) + 8*(v(q3) gt vth) + 16*(v(q4) gt vth) + 32*(v(q5) gt vth) + 64*(v(q6) gt vth) + 128*(v(q7) gt vth)

* Compare the up/down and saturated counts with 30 and 64
meas tran updown find count at=230n
meas tran saturated find count at=466n
let errors = abs(updown - 30) + abs(saturated - 64)
echo "updown_count = $&updown"
echo "saturated_count = $&saturated"
echo "count_error = $&errors"
.endc
.end
