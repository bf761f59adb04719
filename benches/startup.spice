* Bias start-up on a 5 us supply ramp

* Ramp the supply
Vdd vdd 0 pwl(0 0 5u {vdd})

* Wire the reference to the gm stage and the IDAC as in the readout
* The loads have a supply of their own on the same ramp, so that power_uw stays the reference's own.
Vloads vdd_loads 0 pwl(0 0 5u {vdd})
xbias vdd 0 ib_gm ib_idac ola_bias
Vgm ib_gm gm_ref 0
Vidac ib_idac idac_ref 0
Xgm vdd_loads 0 inp inn ctrl gm_ref ola_gm

* Set the IDAC to code 32
Xidac vdd_loads 0 idac_ref vdd_loads 0 0 0 0 0 0 ctrl ola_idac

* Hold ctrl below the supply
* The CCO's diode puts ctrl 0.35 to 0.65 V below the supply over the corners. A source 0.5 V below it
* stands in for the CCO, to avoid simulating the ring for 30 us.
Bctrl ctrl 0 v=max(v(vdd_loads) - 0.5, 0)

* Bias the gm inputs at 0.9 V common mode
Vcommon common 0 pwl(0 0 5u 0.9)
Rinp common inp 10k
Rinn common inn 10k

* Add the estimated wire loads
Cw_ibgm ib_gm 0 10f
Cw_ibidac ib_idac 0 10f
Cw_inp inp 0 10f
Cw_inn inn 0 10f
Cw_ctrl ctrl 0 10f

.control
set num_threads=1
save v(vdd) i(vdd) i(vgm) i(vidac)
tran 5n 30u 0 20n

* Read the final values
meas tran supply find v(vdd) at=30u
meas tran final find i(vidac) at=30u
meas tran final_gm find i(vgm) at=30u
meas tran drift find i(vidac) at=28u
meas tran supply_current avg i(vdd) from=25u to=30u

* Find the supply crossing of 1.62 V on the linear ramp
let crossing = 5e-6
if supply gt 1.62
  let crossing = 5e-6 * 1.62 / supply
end

* Judge the start
* A reference below 0.5 uA at the end never started, and then the whole run after the crossing is printed.
let start = (30e-6 - crossing) * 1e6
if final gt 0.5e-6
  let outside = abs(i(vidac) - final) - 0.02 * final
  meas tran leave when outside=0 cross=last
  let start = (leave - crossing) * 1e6
  * Count a current already settled at the crossing as 0
  if start lt 0
    let start = 0
  end
else
  echo "reference did not start, final current $&final A"
end
let drift_pct = 100 * (final - drift) / final
echo "supply crossing at $&crossing s, drift over the last 2 us $&drift_pct %"

* Print the figures
let start_us = start
let ib_gm_ua = final_gm * 1e6
let ib_idac_ua = final * 1e6
let power_uw = -supply_current * supply * 1e6
echo "start_us = $&start_us"
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_idac_ua = $&ib_idac_ua"
echo "power_uw = $&power_uw"
.endc

.end
