* Oscillator core
.subckt ola_core vdd vss inp inn code5 code4 code3 code2 code1 code0 half clk ph0 ph1 ph2 ph3 ph4 ph5 ctrl

* Place the blocks
Xbias vdd vss ib_gm ib_idac ola_bias
Xgm vdd vss inp inn ctrl ib_gm ola_gm
Xidac vdd vss ib_idac code5 code4 code3 code2 code1 code0 half ctrl ola_idac
Xcco vdd vss ctrl clk ph0 ph1 ph2 ph3 ph4 ph5 ola_cco

* Add the estimated wire loads
Cw_inp inp vss 10f
Cw_inn inn vss 10f
Cw_ctrl ctrl vss 10f
Cw_ibgm ib_gm vss 10f
Cw_ibidac ib_idac vss 10f
Cw_clk clk vss 10f
Cw_ph0 ph0 vss 5f
Cw_ph1 ph1 vss 5f
Cw_ph2 ph2 vss 5f
Cw_ph3 ph3 vss 5f
Cw_ph4 ph4 vss 5f
Cw_ph5 ph5 vss 5f
Cw_code5 code5 vss 10f
Cw_code4 code4 vss 10f
Cw_code3 code3 vss 10f
Cw_code2 code2 vss 10f
Cw_code1 code1 vss 10f
Cw_code0 code0 vss 10f
Cw_half half vss 10f
.ends ola_core
