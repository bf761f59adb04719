* CCO frequency against control current

* Ramp the supplies
Vsupply vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
Vlogic vlogic 0 dc {vdd} pwl(0 0 0.2u {vdd})
.csparam supply = {vdd}

* Sink the control current as the IDAC and gm stage would
* The 70 fF stands in for their drains and the wire on ctrl.
.param current=16u
Isink ctrl 0 dc {current} ac 1 pwl(0 0 0.2u {current})
Cctrl ctrl 0 70f

* Load the oscillator with the counter's clock buffer
Vcco vdd cco_vdd 0
Xdut cco_vdd 0 ctrl clk ph0 ph1 ph2 ph3 ph4 ph5 ola_cco
Cwire clk 0 10f
Xclkbuf clk 0 0 vlogic vlogic clkbuf sky130_fd_sc_hd__clkbuf_4
Cclkbuf clkbuf 0 25f

* Load each phase with the capture's gate, held idle
Xphase0 ph0 0 0 0 vlogic vlogic idle0 sky130_fd_sc_hd__nand2_1
Xphase1 ph1 0 0 0 vlogic vlogic idle1 sky130_fd_sc_hd__nand2_1
Xphase2 ph2 0 0 0 vlogic vlogic idle2 sky130_fd_sc_hd__nand2_1
Xphase3 ph3 0 0 0 vlogic vlogic idle3 sky130_fd_sc_hd__nand2_1
Xphase4 ph4 0 0 0 vlogic vlogic idle4 sky130_fd_sc_hd__nand2_1
Xphase5 ph5 0 0 0 vlogic vlogic idle5 sky130_fd_sc_hd__nand2_1
Cwire0 ph0 0 5f
Cwire1 ph1 0 5f
Cwire2 ph2 0 5f
Cwire3 ph3 0 5f
Cwire4 ph4 0 5f
Cwire5 ph5 0 5f

.control
set num_threads=1
save v(clk) v(ctrl) i(vcco) v(xdut.nbias)

* Run one transient per control current, all on one mismatch draw
echo "cco bench: one transient per control current"
compose currents values 5 10 13 16 19 23 30 40 52
let points = length(currents)
setplot const
let frequency = vector(points)
let power = vector(points)
let vctrl = vector(points)
let swing = vector(points)
let missing = 0
let half = supply/2
let k = 0
while k < points
  let value = currents[k]*1e-6
  alterparam current = $&value
  reset
  tran 20p 1.4u
  let first = 0
  let last = 0
  meas tran first when v(clk)=$&half rise=5 td=0.7u
  meas tran last when v(clk)=$&half rise=25 td=0.7u
  if last > first
    meas tran supply_current avg i(vcco) from=$&first to=$&last
    meas tran ctrl_level avg v(ctrl) from=$&first to=$&last
    meas tran clk_low min v(clk) from=$&first to=$&last
    meas tran clk_high max v(clk) from=$&first to=$&last
    let const.frequency[$&k] = 20/(last - first)/1e6
    let const.power[$&k] = supply_current*supply*1e6
    let const.vctrl[$&k] = ctrl_level
    let const.swing[$&k] = (clk_high - clk_low)/supply
  else
    let const.missing = const.missing + 1
  end
  setplot const
  let result = frequency[k]
  let label = currents[k]
  set label = $&label
  echo "f_{$label}_mhz = $&result"
  let k = k + 1
end

* Check that the frequency rises with current
let monotonic = 1
let worst_swing = swing[0]
let k = 1
while k < points
  if frequency[k] <= frequency[k-1]
    let monotonic = 0
  end
  if swing[k] < worst_swing
    let worst_swing = swing[k]
  end
  let k = k + 1
end

* Interpolate the 150 MHz and 300 MHz points
let i150 = 0
let i300 = 0
let gain = 0
let power150 = 0
let vctrl150 = 0
let k = 0
while k < points - 1
  if frequency[k] < 150 & frequency[k+1] >= 150
    let share = (150 - frequency[k])/(frequency[k+1] - frequency[k])
    let i150 = currents[k] + share*(currents[k+1] - currents[k])
    let gain = (frequency[k+1] - frequency[k])/(currents[k+1] - currents[k])
    let power150 = power[k] + share*(power[k+1] - power[k])
    let vctrl150 = vctrl[k] + share*(vctrl[k+1] - vctrl[k])
  end
  if frequency[k] < 300 & frequency[k+1] >= 300
    let share = (300 - frequency[k])/(frequency[k+1] - frequency[k])
    let i300 = currents[k] + share*(currents[k+1] - currents[k])
  end
  let k = k + 1
end
echo "i150_ua = $&i150"
echo "kcco_mhz_per_ua = $&gain"
echo "i300_ua = $&i300"
echo "power_uw = $&power150"
echo "vctrl_v = $&vctrl150"
echo "monotonic = $&monotonic"
echo "clk_swing_ratio = $&worst_swing"
echo "missing_points = $&missing"

* Estimate the ctrl pole at 16 uA
alterparam current = 16u
reset
op
ac lin 1 1.171875e6 1.171875e6
let lag = 180 - ph(v(ctrl))*180/pi
let tau = tan(lag*pi/180)/(2*pi*1.171875e6)*1e9
let bias_lag = (ph(v(ctrl)) - ph(v(xdut.nbias)))*180/pi - 180
echo "ctrl_lag_deg = $&lag"
echo "ctrl_tau_ns = $&tau"
echo "nbias_lag_deg = $&bias_lag"
rusage totcputime
.endc

.end
