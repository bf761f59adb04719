* gm stage transfer, offset and power

* Ramp the supply and take the reference from ola_bias
* The IDAC at code 32 loads the other output, as in the readout.
Vsup vdd 0 pwl(0 0 1u {vdd})
Vgm_supply vdd vdd_gm 0
Xbias vdd 0 ib_bias ib_idac ola_bias
Vib ib_bias ib 0
Xidac vdd 0 ib_idac vdd 0 0 0 0 0 0 ctrl ola_idac
Cib ib 0 10f
Cibidac ib_idac 0 10f

* Drive 10 kOhm a leg at 0.9 V common mode
Vcm cm 0 pwl(0 0 1u 0.9)
Vdiff diff 0 dc 0 ac 1
Ep leg_p cm diff 0 0.5
En leg_n cm diff 0 -0.5
Rp leg_p inp 10k
Rn leg_n inn 10k
Cinp inp 0 10f
Cinn inn 0 10f

Xgm vdd_gm 0 inp inn out ib ola_gm

* Hold out at the control voltage of the CCO near its 150 MHz current
* The IDAC at code 32 and a 1 uA sink set about 16 uA into the CCO over the corners.
* The output is held at this voltage through an ammeter, so the pair's current is read at a fixed ctrl.
Xcco vdd 0 ctrl clk ph0 ph1 ph2 ph3 ph4 ph5 ola_cco
Isink ctrl 0 pwl(0 0 1u 1u)
Cctrl ctrl 0 10f
Cclk clk 0 10f
Ehold hold 0 ctrl 0 1
Vout out hold 0

* Load each phase with the capture's gate, held idle
Xphase0 ph0 0 0 0 vdd vdd idle0 sky130_fd_sc_hd__nand2_1
Xphase1 ph1 0 0 0 vdd vdd idle1 sky130_fd_sc_hd__nand2_1
Xphase2 ph2 0 0 0 vdd vdd idle2 sky130_fd_sc_hd__nand2_1
Xphase3 ph3 0 0 0 vdd vdd idle3 sky130_fd_sc_hd__nand2_1
Xphase4 ph4 0 0 0 vdd vdd idle4 sky130_fd_sc_hd__nand2_1
Xphase5 ph5 0 0 0 vdd vdd idle5 sky130_fd_sc_hd__nand2_1
Cwire_ph0 ph0 0 5f
Cwire_ph1 ph1 0 5f
Cwire_ph2 ph2 0 5f
Cwire_ph3 ph3 0 5f
Cwire_ph4 ph4 0 5f
Cwire_ph5 ph5 0 5f

.control
set num_threads=1
save i(vgm_supply) i(vib) i(vout) v(out) v(vdd) v(ib) v(ctrl) v(inp) v(inn) v(xgm.tail) v(xgm.drain_p) v(xgm.drain_n) v(xgm.mirror) v(xgm.cascode)

* Ramp up and read the supply current
echo "gm bench: supply ramp"
tran 2n 4u
meas tran supply_current avg i(vgm_supply) from=3u to=4u
meas tran reference avg i(vib) from=3u to=4u
meas tran supply find v(vdd) at=4u
let power_uw = (supply_current + reference) * supply * 1e6
let ib_ua = reference * 1e6
echo "power_uw = $&power_uw"
echo "ib_ua = $&ib_ua"

* Read the operating point
* The sources ramp in the transient alone, so set their final values for the DC analyses.
echo "gm bench: operating point"
alter @vsup[dc] = $&supply
alter @vcm[dc] = 0.9
alter @isink[dc] = 1e-6
op
let vds_p = v(xgm.drain_p) - v(xgm.tail)
let vds_n = v(xgm.drain_n) - v(xgm.tail)
let vds_pair_min_v = vds_p
if vds_n < vds_p
  let vds_pair_min_v = vds_n
end
let vcas_p = v(xgm.mirror) - v(xgm.drain_p)
let vcas_n = v(out) - v(xgm.drain_n)
let vds_cascode_min_v = vcas_p
if vcas_n < vcas_p
  let vds_cascode_min_v = vcas_n
end
let ctrl_v = v(ctrl)
let ib_v = v(ib)
echo "vds_pair_min_v = $&vds_pair_min_v"
echo "vds_cascode_min_v = $&vds_cascode_min_v"
echo "ctrl_v = $&ctrl_v"
echo "ib_v = $&ib_v"

* Sweep the input over 40 mV either way
echo "gm bench: transfer sweep"
dc vdiff -40m 40m 1m
meas dc i_m40 find i(vout) at=-40m
meas dc i_m27 find i(vout) at=-27m
meas dc i_m10 find i(vout) at=-10m
meas dc i_m1 find i(vout) at=-1m
meas dc i_0 find i(vout) at=0
meas dc i_p1 find i(vout) at=1m
meas dc i_p10 find i(vout) at=10m
meas dc i_p27 find i(vout) at=27m
meas dc i_p40 find i(vout) at=40m
let gm = (i_p1 - i_m1) / 2e-3
let gm_ms = gm * 1e3
let offset_mv = i_0 / gm * 1e3
let compression_pct = 100 * (1 - (i_p27 - i_m27) / 2 / (gm * 27e-3))
let iout_m40_ua = i_m40 * 1e6
let iout_m27_ua = i_m27 * 1e6
let iout_m10_ua = i_m10 * 1e6
let iout_p10_ua = i_p10 * 1e6
let iout_p27_ua = i_p27 * 1e6
let iout_p40_ua = i_p40 * 1e6
echo "gm_ms = $&gm_ms"
echo "iout_m40_ua = $&iout_m40_ua"
echo "iout_m27_ua = $&iout_m27_ua"
echo "iout_m10_ua = $&iout_m10_ua"
echo "iout_p10_ua = $&iout_p10_ua"
echo "iout_p27_ua = $&iout_p27_ua"
echo "iout_p40_ua = $&iout_p40_ua"
echo "compression_pct = $&compression_pct"
echo "offset_mv = $&offset_mv"

* Measure the stage's own lag at the drive frequency
echo "gm bench: ac at 1.171875 MHz"
ac lin 1 1.171875e6 1.171875e6
let stage_lag_deg = -180 / pi * ph(i(vout))
echo "stage_lag_deg = $&stage_lag_deg"
rusage
.endc

.end
