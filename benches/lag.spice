* Lag from the thermopile source to the CCO control current

* Set the IDAC code near the typical search result
.param code = 13

* Ramp the supply for the reference's start
* The common mode and the code levels follow the supply, so they ramp with it and reach their values in the operating point.
Vsup vdd 0 pwl(0 0 1u {vdd})

* Drive 10 kOhm a leg at 0.9 V common mode
Ecm cm 0 vdd 0 {0.9/vdd}
Vemf emf 0 dc 0 ac 1
Ep leg_p cm emf 0 0.5
En leg_n cm emf 0 -0.5
Rp leg_p inp 10k
Rn leg_n inn 10k

* Connect the blocks on ctrl
Xbias vdd 0 ib_gm ib_idac ola_bias
Vib_gm ib_gm ib_gm_load 0
Xgm vdd 0 inp inn gm_out ib_gm_load ola_gm
Vgm_out gm_out ctrl 0
Xidac vdd 0 ib_idac code5 code4 code3 code2 code1 code0 half idac_out ola_idac
Vidac_out ctrl idac_out 0
Xcco vdd 0 ctrl clk ola_cco

* Tie the code pins, with the half cell on
Ecode5 code5 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
Ecode4 code4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
Ecode3 code3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
Ecode2 code2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Ecode1 code1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Ecode0 code0 0 vdd 0 {code - 2*floor(code/2)}
Ehalf half 0 vdd 0 1

* Add the estimated wire loads
Cw_inp inp 0 10f
Cw_inn inn 0 10f
Cw_ctrl ctrl 0 10f
Cw_ib_gm ib_gm 0 10f
Cw_ib_idac ib_idac 0 10f
Cw_clk clk 0 10f

.control
set num_threads=1
save v(vdd) v(ctrl) i(vib_gm) i(vgm_out) i(vidac_out) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xgm.tail) v(xgm.drain_p) v(xgm.drain_n) v(xgm.mirror)

* Start the reference on a supply ramp
echo "lag bench: supply ramp"
tran 2n 3u
meas tran ib_ramp find i(vib_gm) at=3u
meas tran supply find v(vdd) at=3u
let ib_ramp_ua = ib_ramp*1e6
set ib_ramp_text = "$&ib_ramp_ua"

* Check the operating point against the ramp
* A self-biased reference can settle in its zero-current state in a plain operating point.
echo "lag bench: operating point"
alter @vsup[dc] = $&supply
op
let ib_gm_ua = i(vib_gm)*1e6
let ib_error_pct = 100*abs(ib_gm_ua/$ib_ramp_text - 1)
if ib_error_pct > 2
  echo "lag bench: operating point is not the started reference ($&ib_gm_ua uA against $ib_ramp_text uA)"
  quit 1
end
let vds_p = v(xgm.drain_p) - v(xgm.tail)
let vds_n = v(xgm.drain_n) - v(xgm.tail)
let vds_pair_min_v = vds_p
if vds_n < vds_p
  let vds_pair_min_v = vds_n
end
let vcas_p = v(xgm.mirror) - v(xgm.drain_p)
let vcas_n = v(ctrl) - v(xgm.drain_n)
let vds_cascode_min_v = vcas_p
if vcas_n < vcas_p
  let vds_cascode_min_v = vcas_n
end
let ctrl_v = v(ctrl)
let cco_current_ua = (i(vidac_out) - i(vgm_out))*1e6
let gm_out_ua = i(vgm_out)*1e6
let code_read = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
echo "code = $&code_read"
echo "ib_gm_ua = $&ib_gm_ua"
echo "vds_pair_min_v = $&vds_pair_min_v"
echo "vds_cascode_min_v = $&vds_cascode_min_v"
echo "ctrl_v = $&ctrl_v"
echo "cco_current_ua = $&cco_current_ua"
echo "gm_out_ua = $&gm_out_ua"

* Measure the phase of ctrl at the drive frequency
* The control current is in phase with -v(ctrl), and a positive EMF lowers it.
echo "lag bench: ac at 1.171875 MHz"
ac lin 1 1.171875e6 1.171875e6
let lag_deg = -180/pi*ph(v(ctrl))
let ctrl_gain = mag(v(ctrl))
echo "lag_deg = $&lag_deg"
echo "ctrl_gain = $&ctrl_gain"
rusage
.endc

.end
