* Bias loop gain by two shunt current injections

* Use the sparse solver because KLU breaks .noise
.options sparse

Vdd vdd 0 {vdd}

* Inject at nbias in xforward, at pbias in xreturn
xforward vdd 0 forward_gm forward_idac ola_bias
xreturn vdd 0 return_gm return_idac ola_bias
Iforward 0 xforward.nbias dc 0 ac 1
Ireturn 0 xreturn.pbias dc 0 ac 1

* Load both copies as in the readout
Cforward_gm forward_gm 0 10f
Cforward_idac forward_idac 0 10f
Vforward_gm forward_gm forward_gm_ref 0
Vforward_idac forward_idac forward_idac_ref 0
Xforward_gm forward_gm_ref forward_gm_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xforward_idac forward_idac_ref forward_idac_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Creturn_gm return_gm 0 10f
Creturn_idac return_idac 0 10f
Vreturn_gm return_gm return_gm_ref 0
Vreturn_idac return_idac return_idac_ref 0
Xreturn_gm return_gm_ref return_gm_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreturn_idac return_idac_ref return_idac_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
let op_startup_ua = @m.xforward.xs1d.msky130_fd_pr__pfet_01v8[id] * 1e6
let r_kohm = v(xforward.src) / @r.xforward.xr.x0.rbody[i] / 1000
echo "op_ib_gm_ua = $&op_ib_gm_ua"
echo "op_ib_idac_ua = $&op_ib_idac_ua"
echo "op_return_idac_ua = $&op_return_idac_ua"
echo "op_sense_v = $&op_sense_v"
echo "op_nbias_v = $&op_nbias_v"
echo "op_pbias_v = $&op_pbias_v"
echo "op_startup_ua = $&op_startup_ua"
echo "r_kohm = $&r_kohm"

* Skip the sweep unless both copies conduct, so that the row then has no figure and fails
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
