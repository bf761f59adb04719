Trim search of the oscillator core

* Bypass devices, as no transistor flops are left
.option bypass=1

* Set the ETF amplitude to 1 mV
.param etf_amp=1m

* Model the counter cycle-true in d_cosim
* The transistor counter would take most of the run time, and this mismatch run is about the
* oscillator core. The top bench runs the transistor counter at every corner.
.model ola_search_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ola_search_cosim.vvp"] delay=100p

* Include the bench parts and the core
.include $ROOT/benches/models.spice
.include $ROOT/benches/etf.spice
.include $ROOT/benches/sequencer_io.spice
.include $ROOT/circuits/ola_core.spice
.include $ROOT/benches/stimulus.spice

* Place the sequencer and counter model
Xseq vddd 0 clk rst_n start mode pt4 pt3 pt2 pt1 pt0 cclk
+ drive idac5 idac4 idac3 idac2 idac1 idac0 half trim_error busy
+ ola_search_io

* Buffer the heater drive into the bench ETF
Xheat drive 0 0 vddh vddh heater sky130_fd_sc_hd__buf_8
Xetf heater 0 etfp etfn etf amp={etf_amp} tk=300.15

* Drive the counter's clock buffer from the core
Xcore vdda 0 etfp etfn idac5 idac4 idac3 idac2 idac1 idac0 half cco ph0 ph1 ph2 ph3 ph4 ph5 ctrl ola_core
Xclkbuf cco 0 0 vdda vdda cclk sky130_fd_sc_hd__clkbuf_4
Cw_cco cco 0 10f
Cw_cclk cclk 0 10f

* Load ph1, ph3 and ph5 with the capture's gates, held idle
Xphase1 ph1 0 0 0 vdda vdda idle1 sky130_fd_sc_hd__nand2_1
Xphase3 ph3 0 0 0 vdda vdda idle3 sky130_fd_sc_hd__nand2_1
Xphase5 ph5 0 0 0 vdda vdda idle5 sky130_fd_sc_hd__nand2_1

* Load the status outputs
Cterr trim_error 0 5f
Cbusy busy 0 5f

* Select a trim-only conversion
Vmode mode 0 0
Vpt4 pt4 0 0
Vpt3 pt3 0 0
Vpt2 pt2 0 0
Vpt1 pt1 0 0
Vpt0 pt0 0 0

.control
set num_threads=1

* Keep the usual trtol of 7, which ngspice lowers to 1 for d_cosim
set xtrtol=7
save v(cco) v(half) v(idac5) v(idac4) v(idac3) v(idac2) v(idac1) v(idac0) v(trim_error) v(vdda)

* Run the search with a 300 ps step
* Against a 5 ps step, bypass, trtol 7 and this step read the CCO about 0.7% slow, on the
* trials and the result alike.
echo "search bench: transient to 7.4 us"
tran 300p 7.4u
write search.raw
.endc
.end
