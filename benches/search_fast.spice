Trim search with the CCO forced fast

* Set the ETF amplitude to 1 mV
.param etf_amp=1m

* Include the whole readout with its sequencer
.model ola_sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ola_sequencer_cosim.vvp"] delay=100p
.include $ROOT/benches/models.spice
.include $ROOT/benches/etf.spice
.include $ROOT/benches/sequencer_io.spice
.include $ROOT/circuits/ola_core.spice
.include $ROOT/circuits/ola_readout.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/whole.spice

* Pull 60 uA more from ctrl, so the CCO runs above 300 MHz even at code 0
Ifast xro.ctrl 0 dc 0 pwl(0 0 1u 60u)

* Select a trim-only conversion
Vmode mode 0 0
Vpt4 pt4 0 0
Vpt3 pt3 0 0
Vpt2 pt2 0 0
Vpt1 pt1 0 0
Vpt0 pt0 0 0

* Load no stored code
Vtl tl 0 0
Vtc5 tc5 0 0
Vtc4 tc4 0 0
Vtc3 tc3 0 0
Vtc2 tc2 0 0
Vtc1 tc1 0 0
Vtc0 tc0 0 0

.control
set num_threads=1
save v(xro.clk) v(strobe) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(half) v(idac5) v(idac4) v(idac3) v(idac2) v(idac1) v(idac0) v(trim_error) v(vdda)
echo "search_fast bench: transient to 7.4 us"
tran 100p 7.4u
write search_fast.raw
.endc
.end
