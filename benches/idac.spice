* IDAC transfer, half cell and code-step settling

* Ramp the supplies and the reference
Vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vlogic vlogic 0 dc {vdd} pwl(0 0 1u {vdd})

* Take the reference from ola_bias, with the gm stage on its other output
Xbias vdd 0 ib_gm ib ola_bias
Xgm vdd 0 inp inn gm_out ib_gm ola_gm
Vcommon common 0 dc 0.9 pwl(0 0 1u 0.9)
Rinp common inp 10k
Rinn common inn 10k
Vgm_hold gm_out 0 dc {vdd-0.65} pwl(0 0 1u {vdd-0.65})
Cwire_ib ib 0 10f
Cwire_ibgm ib_gm 0 10f
.csparam supply = {vdd}

* Set the code by dc levels for the sweep
* The transient steps the code from 31 to 32 at 2.5 us and back at 3 us, after the 2 pF
* on ib has settled from the ramp.
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 bh=0
Vbit5 bit5 0 dc {vdd*b5} pwl(0 0 2.5u 0 2.5001u {vdd} 3u {vdd} 3.0001u 0)
Vbit4 bit4 0 dc {vdd*b4} pwl(0 0 1u {vdd} 2.5u {vdd} 2.5001u 0 3u 0 3.0001u {vdd})
Vbit3 bit3 0 dc {vdd*b3} pwl(0 0 1u {vdd} 2.5u {vdd} 2.5001u 0 3u 0 3.0001u {vdd})
Vbit2 bit2 0 dc {vdd*b2} pwl(0 0 1u {vdd} 2.5u {vdd} 2.5001u 0 3u 0 3.0001u {vdd})
Vbit1 bit1 0 dc {vdd*b1} pwl(0 0 1u {vdd} 2.5u {vdd} 2.5001u 0 3u 0 3.0001u {vdd})
Vbit0 bit0 0 dc {vdd*b0} pwl(0 0 1u {vdd} 2.5u {vdd} 2.5001u 0 3u 0 3.0001u {vdd})
Vbith bith 0 dc {vdd*bh} pwl(0 0)

* Drive the code inputs from kit buffers
Xbuffer5 bit5 0 0 vlogic vlogic code5 sky130_fd_sc_hd__buf_2
Xbuffer4 bit4 0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
Xbuffer3 bit3 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
Xbuffer2 bit2 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
Xbuffer1 bit1 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
Xbuffer0 bit0 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
Xbufferh bith 0 0 vlogic vlogic half sky130_fd_sc_hd__buf_2
Cwire5 code5 0 10f
Cwire4 code4 0 10f
Cwire3 code3 0 10f
Cwire2 code2 0 10f
Cwire1 code1 0 10f
Cwire0 code0 0 10f
Cwireh half 0 10f

* Sink from the oscillator's control input
* For the operating points Rtie holds ctrl 0.65 V below vdd, inside the 0.5 to 0.81 V that the
* CCO's diode leaves at 150 MHz over the corners, so the sourcing fixed part is read at low codes too.
* The transient opens it.
.param rtie=1m
Xdut vdd 0 ib code5 code4 code3 code2 code1 code0 half out ola_idac
Cwireout out 0 10f
Vammeter ctrl out 0
Rtie ctrl hold {rtie}
Vhold hold 0 dc {vdd-0.65} pwl(0 0 1u {vdd-0.65})
Xcco vdd 0 ctrl clk ph0 ph1 ph2 ph3 ph4 ph5 ola_cco
Cwireclk clk 0 10f
Xclkbuf clk 0 0 vlogic vlogic clkbuf sky130_fd_sc_hd__clkbuf_4
Cclkbuf clkbuf 0 25f

* Load each phase with the capture's gate, held idle
Xphase0 ph0 0 0 0 vlogic vlogic idle0 sky130_fd_sc_hd__nand2_1
Xphase1 ph1 0 0 0 vlogic vlogic idle1 sky130_fd_sc_hd__nand2_1
Xphase2 ph2 0 0 0 vlogic vlogic idle2 sky130_fd_sc_hd__nand2_1
Xphase3 ph3 0 0 0 vlogic vlogic idle3 sky130_fd_sc_hd__nand2_1
Xphase4 ph4 0 0 0 vlogic vlogic idle4 sky130_fd_sc_hd__nand2_1
Xphase5 ph5 0 0 0 vlogic vlogic idle5 sky130_fd_sc_hd__nand2_1
Cwire_ph0 ph0 0 5f
Cwire_ph1 ph1 0 5f
Cwire_ph2 ph2 0 5f
Cwire_ph3 ph3 0 5f
Cwire_ph4 ph4 0 5f
Cwire_ph5 ph5 0 5f

* Copy the unit 16 times from a separate reference diode
* The spread of the copies gives the unit's mismatch.
Imatch vdd match_bias dc 2.5u pwl(0 0 1u 2.5u)
Xmatch_diode1 match_bias match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmatch_diode2 match_bias match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmatch_diode3 match_bias match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmatch_diode4 match_bias match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch_drain match_drain 0 dc 1.3
Vmatch1 match_drain match1 0
Xmatch1 match1 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch2 match_drain match2 0
Xmatch2 match2 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch3 match_drain match3 0
Xmatch3 match3 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch4 match_drain match4 0
Xmatch4 match4 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch5 match_drain match5 0
Xmatch5 match5 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch6 match_drain match6 0
Xmatch6 match6 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch7 match_drain match7 0
Xmatch7 match7 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch8 match_drain match8 0
Xmatch8 match8 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch9 match_drain match9 0
Xmatch9 match9 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch10 match_drain match10 0
Xmatch10 match10 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch11 match_drain match11 0
Xmatch11 match11 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch12 match_drain match12 0
Xmatch12 match12 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch13 match_drain match13 0
Xmatch13 match13 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch14 match_drain match14 0
Xmatch14 match14 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch15 match_drain match15 0
Xmatch15 match15 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vmatch16 match_drain match16 0
Xmatch16 match16 match_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78

.control
set num_threads=1

* Sweep the codes at the operating point
* The last entry repeats code 31 with the half cell on.
echo "idac bench: operating points at 13 codes"
let codes = vector(13)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 7
let codes[6] = 8
let codes[7] = 15
let codes[8] = 16
let codes[9] = 31
let codes[10] = 32
let codes[11] = 63
let codes[12] = 31
setplot const
let output = vector(13)
let k = 0
while k < 13
  let code = codes[k]
  let rest = code
  let weight = 32
  foreach name b5 b4 b3 b2 b1 b0
    let bit = floor(rest/weight)
    let rest = rest - bit*weight
    let weight = weight/2
    alterparam $name = $&bit
  end
  if k = 12
    alterparam bh = 1
  else
    alterparam bh = 0
  end
  reset
  op
  let value = i(vammeter)*1e6
  let const.output[$&k] = value
  if k = 0
    let ib_level = v(ib)
    echo "ib_v = $&ib_level"
    let units = vector(16)
    let n = 0
    while n < 16
      let index = n + 1
      set index = $&index
      let units[n] = i(vmatch$index)
      let n = n + 1
    end
    let spread = 100*sqrt(mean((units - mean(units))^2))/mean(units)
    let spread = floor(spread*1000 + 0.5)/1000
    echo "unit_sigma_pct = $&spread"
  end
  setplot const
  let k = k + 1
end

* Report the transfer
setplot const
let fixed = output[0]
let full = output[11]
let lsb = (full - fixed)/63
let half = output[12] - output[9]
echo "fixed_ua = $&fixed"
echo "lsb_ua = $&lsb"
echo "full_ua = $&full"
echo "half_ua = $&half"

* Find the DNL across the carries 0-1, 1-2, 3-4, 7-8, 15-16 and 31-32
compose lower values 0 1 3 5 7 9
compose upper values 1 2 4 6 8 10
let worst = 0
let k = 0
while k < 6
  let j = lower[k]
  let m = upper[k]
  let dnl = (output[m] - output[j])/(codes[m] - codes[j])/lsb - 1
  let target = codes[m]
  set target = $&target
  echo "dnl_{$target}_lsb = $&dnl"
  if abs(dnl) > abs(worst)
    let worst = dnl
  end
  let k = k + 1
end
echo "dnl_worst_lsb = $&worst"

* Step the code from 31 to 32 and back after the supply ramp
alterparam bh = 0
alterparam rtie = 1e12
reset
save v(code5) v(clk) i(vammeter)
echo "idac bench: code-step transient to 3.4 us"
tran 25p 3.4u
let level = supply/2
meas tran edge_up when v(code5)=$&level rise=1 td=2.4u
meas tran edge_down when v(code5)=$&level fall=1 td=2.9u
meas tran up_first when v(clk)=$&level rise=5 td=2.7u
meas tran up_last when v(clk)=$&level rise=25 td=2.7u
meas tran down_first when v(clk)=$&level rise=5 td=3.2u
meas tran down_last when v(clk)=$&level rise=25 td=3.2u
let up_period = (up_last - up_first)/20
let down_period = (down_last - down_first)/20
set stepplot = $curplot
linearize i(vammeter)

* Average the output current over one oscillator period, centred, to remove the ctrl ripple.
let dt = time[1] - time[0]
let count = length(time)
let charge = integ(i(vammeter))*1e6
let settle = 0
let pass = 0
while pass < 2
  if pass = 0
    set direction = rise
    let width = floor({$stepplot}.up_period/dt)
    let start = {$stepplot}.edge_up
    let stop = {$stepplot}.edge_down
  else
    set direction = fall
    let width = floor({$stepplot}.down_period/dt)
    let start = {$stepplot}.edge_down
    let stop = time[count-1]
  end
  let mean_current = (charge[width, count-1] - charge[0, count-1-width])/(width*dt)
  let centre = time[floor(width/2), count-1-width+floor(width/2)]
  let before = mean((centre gt start - 100e-9)*(centre lt start - 10e-9)*mean_current)/mean((centre gt start - 100e-9)*(centre lt start - 10e-9))
  let after = mean((centre gt stop - 100e-9)*(centre lt stop - 10e-9)*mean_current)/mean((centre gt stop - 100e-9)*(centre lt stop - 10e-9))
  let band = 0.01*abs(after - before)
  let outside = (centre gt start)*(centre lt stop - 10e-9)*(abs(mean_current - after) gt band)
  let time_out = (vecmax(outside*centre) - start)*1e9
  echo "settle_{$direction}_ns = $&time_out"
  if time_out > settle
    let settle = time_out
  end
  let pass = pass + 1
end
echo "settle_ns = $&settle"
.endc

.end
