* CCO frequency against control current

* ramp the supplies
Vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vlogic vlogic 0 dc {vdd} pwl(0 0 1u {vdd})
.csparam supply = {vdd}

* Sink the control current as the IDAC and gm stage would, with their drains and wire on ctrl.
.subckt fixture vlogic ctrl clk current=16u probe=0
Isink ctrl 0 dc {current} ac {probe} pwl(0 0 1u {current})
Cctrl ctrl 0 70f
Cwire clk 0 10f
Xclkbuf clk 0 0 vlogic vlogic clkbuf sky130_fd_sc_hd__clkbuf_4
Cclkbuf clkbuf 0 25f
.ends

* place one oscillator per control current
Vcco1 vdd supply1 0
Xdut1 supply1 0 ctrl1 clk1 ola_cco
Xload1 vlogic ctrl1 clk1 fixture current=5u
Vcco2 vdd supply2 0
Xdut2 supply2 0 ctrl2 clk2 ola_cco
Xload2 vlogic ctrl2 clk2 fixture current=10u
Vcco3 vdd supply3 0
Xdut3 supply3 0 ctrl3 clk3 ola_cco
Xload3 vlogic ctrl3 clk3 fixture current=13u
Vcco4 vdd supply4 0
Xdut4 supply4 0 ctrl4 clk4 ola_cco
Xload4 vlogic ctrl4 clk4 fixture current=16u probe=1
Vcco5 vdd supply5 0
Xdut5 supply5 0 ctrl5 clk5 ola_cco
Xload5 vlogic ctrl5 clk5 fixture current=19u
Vcco6 vdd supply6 0
Xdut6 supply6 0 ctrl6 clk6 ola_cco
Xload6 vlogic ctrl6 clk6 fixture current=23u
Vcco7 vdd supply7 0
Xdut7 supply7 0 ctrl7 clk7 ola_cco
Xload7 vlogic ctrl7 clk7 fixture current=30u
Vcco8 vdd supply8 0
Xdut8 supply8 0 ctrl8 clk8 ola_cco
Xload8 vlogic ctrl8 clk8 fixture current=40u
Vcco9 vdd supply9 0
Xdut9 supply9 0 ctrl9 clk9 ola_cco
Xload9 vlogic ctrl9 clk9 fixture current=52u

.control
set num_threads=1
save v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9)
+ v(ctrl1) v(ctrl2) v(ctrl3) v(ctrl4) v(ctrl5) v(ctrl6) v(ctrl7) v(ctrl8) v(ctrl9)
+ v(xdut4.nbias) i(vcco1) i(vcco2) i(vcco3) i(vcco4) i(vcco5) i(vcco6) i(vcco7) i(vcco8) i(vcco9)
tran 20p 2.1u

* measure 20 cycles per point once the ramp has settled
let points = 9
let current = vector(10)
let current[1] = 5
let current[2] = 10
let current[3] = 13
let current[4] = 16
let current[5] = 19
let current[6] = 23
let current[7] = 30
let current[8] = 40
let current[9] = 52
let frequency = vector(10)
let power = vector(10)
let vctrl = vector(10)
let swing = vector(10)
let missing = 0
let half = supply/2
let k = 1
while k <= points
  set n = $&k
  let first = 0
  let last = 0
  meas tran first when v(clk$n)=$&half rise=5 td=1.5u
  meas tran last when v(clk$n)=$&half rise=25 td=1.5u
  if last > first
    meas tran supply_current avg i(vcco$n) from=$&first to=$&last
    meas tran ctrl_level avg v(ctrl$n) from=$&first to=$&last
    meas tran clk_low min v(clk$n) from=$&first to=$&last
    meas tran clk_high max v(clk$n) from=$&first to=$&last
    let frequency[k] = 20/(last - first)/1e6
    let power[k] = supply_current*supply*1e6
    let vctrl[k] = ctrl_level
    let swing[k] = (clk_high - clk_low)/supply
  else
    let missing = missing + 1
  end
  let value = frequency[k]
  let label = current[k]
  set label = $&label
  echo "f_{$label}_mhz = $&value"
  let k = k + 1
end

* check that frequency rises with current
let monotonic = 1
let k = 2
while k <= points
  if frequency[k] <= frequency[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
let worst_swing = swing[1]
let k = 2
while k <= points
  if swing[k] < worst_swing
    let worst_swing = swing[k]
  end
  let k = k + 1
end

* interpolate the 150 MHz and 300 MHz points
let i150 = 0
let i300 = 0
let gain = 0
let power150 = 0
let vctrl150 = 0
let k = 1
while k < points
  if frequency[k] < 150 & frequency[k+1] >= 150
    let share = (150 - frequency[k])/(frequency[k+1] - frequency[k])
    let i150 = current[k] + share*(current[k+1] - current[k])
    let gain = (frequency[k+1] - frequency[k])/(current[k+1] - current[k])
    let power150 = power[k] + share*(power[k+1] - power[k])
    let vctrl150 = vctrl[k] + share*(vctrl[k+1] - vctrl[k])
  end
  if frequency[k] < 300 & frequency[k+1] >= 300
    let share = (300 - frequency[k])/(frequency[k+1] - frequency[k])
    let i300 = current[k] + share*(current[k+1] - current[k])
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

* estimate the ctrl pole at 16 uA from the operating point
op
ac lin 1 1.171875e6 1.171875e6
let lag = 180 - ph(v(ctrl4))*180/pi
let tau = tan(lag*pi/180)/(2*pi*1.171875e6)*1e9
let bias_lag = (ph(v(ctrl4)) - ph(v(xdut4.nbias)))*180/pi - 180
echo "ctrl_lag_deg = $&lag"
echo "ctrl_tau_ns = $&tau"
echo "nbias_lag_deg = $&bias_lag"
rusage totcputime
.endc

.end
