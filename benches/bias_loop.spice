* Bias loop gain by two shunt current injections

* Use the sparse solver because KLU breaks .noise
.options sparse

Vdd vdd 0 {vdd}

* Inject at nbias in xforward, at pbias in xreturn
xforward vdd 0 forward_gm forward_idac ola_bias
xreturn vdd 0 return_gm return_idac ola_bias
Iforward 0 xforward.nbias dc 0 ac 1
Ireturn 0 xreturn.pbias dc 0 ac 1

* Wire each copy to a gm stage and an IDAC at code 32 as in the readout
* A source 0.5 V below the supply stands in for the CCO's diode on ctrl.
Vforward_gm forward_gm forward_gm_ref 0
Vforward_idac forward_idac forward_idac_ref 0
Xforward_gm vdd 0 forward_inp forward_inn forward_ctrl forward_gm_ref ola_gm
Xforward_idac vdd 0 forward_idac_ref vdd 0 0 0 0 0 0 forward_ctrl ola_idac
Vforward_ctrl vdd forward_ctrl 0.5
Vreturn_gm return_gm return_gm_ref 0
Vreturn_idac return_idac return_idac_ref 0
Xreturn_gm vdd 0 return_inp return_inn return_ctrl return_gm_ref ola_gm
Xreturn_idac vdd 0 return_idac_ref vdd 0 0 0 0 0 0 return_ctrl ola_idac
Vreturn_ctrl vdd return_ctrl 0.5

* Bias the gm inputs at 0.9 V common mode
Vcommon common 0 0.9
Rforward_inp common forward_inp 10k
Rforward_inn common forward_inn 10k
Rreturn_inp common return_inp 10k
Rreturn_inn common return_inn 10k

* Add the estimated wire loads
Cforward_gm forward_gm 0 10f
Cforward_idac forward_idac 0 10f
Cforward_inp forward_inp 0 10f
Cforward_inn forward_inn 0 10f
Cforward_ctrl forward_ctrl 0 10f
Creturn_gm return_gm 0 10f
Creturn_idac return_idac 0 10f
Creturn_inp return_inp 0 10f
Creturn_inn return_inn 0 10f
Creturn_ctrl return_ctrl 0 10f

.control
set num_threads=1

* Check the operating point
* Both copies must sit in the conducting state with the start-up released (sense near vss).
op
let op_ib_gm_ua = i(vforward_gm) * 1e6
let op_ib_idac_ua = i(vforward_idac) * 1e6
let op_return_idac_ua = i(vreturn_idac) * 1e6
let op_sense_v = v(xforward.sense)
let op_nbias_v = v(xforward.nbias)
let op_pbias_v = v(xforward.pbias)
let op_startup_ua = @m.xforward.xs1j.msky130_fd_pr__pfet_01v8[id] * 1e6
let r_kohm = v(xforward.src) / @r.xforward.xr.x0.rbody[i] / 1000
echo "op_ib_gm_ua = $&op_ib_gm_ua"
echo "op_ib_idac_ua = $&op_ib_idac_ua"
echo "op_return_idac_ua = $&op_return_idac_ua"
echo "op_sense_v = $&op_sense_v"
echo "op_nbias_v = $&op_nbias_v"
echo "op_pbias_v = $&op_pbias_v"
echo "op_startup_ua = $&op_startup_ua"
echo "r_kohm = $&r_kohm"

* Skip the sweep unless both copies conduct
* The row then has no figure and fails.
let conducting = (op_ib_idac_ua gt 0.5) * (op_return_idac_ua gt 0.5)
if conducting gt 0
  * Sweep the loop gain
  ac dec 20 1k 10G
  let forward_half = v(xforward.pbias) / v(xforward.nbias)
  let return_half = v(xreturn.nbias) / v(xreturn.pbias)
  let loop = forward_half * return_half
  let loop_mag = mag(loop)
  let peak_gain = vecmax(loop_mag)
  let dc_gain = real(loop[0])
  let dc_phase_deg = cph(loop[0]) * 180 / pi
  let forward_dc = real(forward_half[0])
  let return_dc = real(return_half[0])
  let peak_freq = vecmax(real(frequency) * (loop_mag ge peak_gain))
  echo "forward half at 1 kHz $&forward_dc, return half $&return_dc"
  echo "peak_gain = $&peak_gain"
  echo "dc_gain = $&dc_gain"
  echo "dc_phase_deg = $&dc_phase_deg"
  echo "peak_freq = $&peak_freq"

  * Check that the poly resistor is noisy
  noise v(xforward.src) Iforward dec 10 1k 1meg 1
  setplot noise2
  let r_noise_pct = 100 * onoise_total_r.xforward.xr.x0.rbody^2 / onoise_total^2
  echo "r_noise_pct = $&r_noise_pct"
else
  echo "operating point is not the conducting one"
end
.endc

.end
