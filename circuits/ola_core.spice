* Oscillator core
.subckt ola_core vdd vss inp inn code5 code4 code3 code2 code1 code0 half clk

* Place the blocks
Xbias vdd vss ib_gm ib_idac ola_bias
Xgm vdd vss inp inn ctrl ib_gm ola_gm
Xidac vdd vss ib_idac code5 code4 code3 code2 code1 code0 half ctrl ola_idac
Xcco vdd vss ctrl clk ola_cco

* Add the estimated wire loads
Cw_inp inp vss 10f
Cw_inn inn vss 10f
Cw_ctrl ctrl vss 10f
Cw_ibgm ib_gm vss 10f
Cw_ibidac ib_idac vss 10f
Cw_clk clk vss 10f
Cw_code5 code5 vss 10f
Cw_code4 code4 vss 10f
Cw_code3 code3 vss 10f
Cw_code2 code2 vss 10f
Cw_code1 code1 vss 10f
Cw_code0 code0 vss 10f
Cw_half half vss 10f
.ends ola_core
