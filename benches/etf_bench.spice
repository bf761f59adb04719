* Bench ETF phase and amplitude over temperature

.include $ROOT/benches/etf.spice

* Ramp the supply and drive the buffers
Vsup vdd 0 pwl(0 0 1u {vdd})
Vdrive drive_source 0 pulse(0 {vdd} 2u 100p 100p {0.5/1.171875e6 - 100p} {1/1.171875e6})
Rdrive drive_source drive 100
Cdrive drive 0 10f

* Buffer the drive into each heater
Xbuffer_cold drive 0 0 vdd vdd heater_cold sky130_fd_sc_hd__buf_4
Xbuffer_typ drive 0 0 vdd vdd heater_typ sky130_fd_sc_hd__buf_4
Xbuffer_hot drive 0 0 vdd vdd heater_hot sky130_fd_sc_hd__buf_4
Cheater_cold heater_cold 0 10f
Cheater_typ heater_typ 0 10f
Cheater_hot heater_hot 0 10f

* Place ETFs at -10, 27 and 125 C
* The outputs are left open, so the phase is the ladder's own and carries no loading by the gm stage.
Xetf_cold heater_cold 0 outp_cold outn_cold etf amp=1m tk=263.15
Xetf_typ heater_typ 0 outp_typ outn_typ etf amp=1m tk=300.15
Xetf_hot heater_hot 0 outp_hot outn_hot etf amp=1m tk=398.15

.control
set num_threads=1
save v(vdd) v(heater_cold) v(heater_typ) v(heater_hot) v(outp_cold) v(outn_cold) v(outp_typ) v(outn_typ) v(outp_hot) v(outn_hot)

* Run 30 drive periods after the supply ramp
echo "etf bench: transient of 30 drive periods"
let period = 1/1.171875e6
let window_start = 2e-6 + 22*period
let window_stop = window_start + 8*period
tran 0.2n 27.7u 0 1n

* Correlate with the fundamental and harmonics over the last 8 whole periods
echo "etf bench: fourier sums over 8 periods from $&window_start s"
let omega = 2*pi/period
let cosine = cos(omega*time)
let sine = sin(omega*time)
let cosine3 = cos(3*omega*time)
let sine3 = sin(3*omega*time)
let cosine5 = cos(5*omega*time)
let sine5 = sin(5*omega*time)
let out_cold = v(outp_cold) - v(outn_cold)
let out_typ = v(outp_typ) - v(outn_typ)
let out_hot = v(outp_hot) - v(outn_hot)
let power_cold = v(heater_cold)*v(heater_cold)
let power_typ = v(heater_typ)*v(heater_typ)
let power_hot = v(heater_hot)*v(heater_hot)
let product_c = out_cold*cosine
let product_s = out_cold*sine
meas tran out_cold_c integ product_c from=$&window_start to=$&window_stop
meas tran out_cold_s integ product_s from=$&window_start to=$&window_stop
let product_c = out_typ*cosine
let product_s = out_typ*sine
meas tran out_typ_c integ product_c from=$&window_start to=$&window_stop
meas tran out_typ_s integ product_s from=$&window_start to=$&window_stop
let product_c = out_hot*cosine
let product_s = out_hot*sine
meas tran out_hot_c integ product_c from=$&window_start to=$&window_stop
meas tran out_hot_s integ product_s from=$&window_start to=$&window_stop
let product_c = power_cold*cosine
let product_s = power_cold*sine
meas tran power_cold_c integ product_c from=$&window_start to=$&window_stop
meas tran power_cold_s integ product_s from=$&window_start to=$&window_stop
let product_c = power_typ*cosine
let product_s = power_typ*sine
meas tran power_typ_c integ product_c from=$&window_start to=$&window_stop
meas tran power_typ_s integ product_s from=$&window_start to=$&window_stop
let product_c = power_hot*cosine
let product_s = power_hot*sine
meas tran power_hot_c integ product_c from=$&window_start to=$&window_stop
meas tran power_hot_s integ product_s from=$&window_start to=$&window_stop
meas tran out_typ_dc integ out_typ from=$&window_start to=$&window_stop
let product_c = out_typ*cosine3
let product_s = out_typ*sine3
meas tran out_typ_c3 integ product_c from=$&window_start to=$&window_stop
meas tran out_typ_s3 integ product_s from=$&window_start to=$&window_stop
let product_c = out_typ*cosine5
let product_s = out_typ*sine5
meas tran out_typ_c5 integ product_c from=$&window_start to=$&window_stop
meas tran out_typ_s5 integ product_s from=$&window_start to=$&window_stop

* Find the lag behind the heater power and the amplitudes
* The difference of two phases is folded into plus or minus 180 degrees.
let span = window_stop - window_start
let phase_cold_deg = 180/pi*(ph(out_cold_c + j(out_cold_s)) - ph(power_cold_c + j(power_cold_s)))
let phase_typ_deg = 180/pi*(ph(out_typ_c + j(out_typ_s)) - ph(power_typ_c + j(power_typ_s)))
let phase_hot_deg = 180/pi*(ph(out_hot_c + j(out_hot_s)) - ph(power_hot_c + j(power_hot_s)))
foreach phase phase_cold_deg phase_typ_deg phase_hot_deg
  if $phase > 180
    let $phase = $phase - 360
  end
  if $phase < -180
    let $phase = $phase + 360
  end
end
let amp_cold_mv = 2/span*sqrt(out_cold_c^2 + out_cold_s^2)*1e3
let amp_typ_mv = 2/span*sqrt(out_typ_c^2 + out_typ_s^2)*1e3
let amp_hot_mv = 2/span*sqrt(out_hot_c^2 + out_hot_s^2)*1e3
let dc_typ_mv = out_typ_dc/span*1e3
let dc_over_amp = dc_typ_mv/amp_typ_mv
let harmonic3_pct = 2/span*sqrt(out_typ_c3^2 + out_typ_s3^2)*1e3/amp_typ_mv*100
let harmonic5_pct = 2/span*sqrt(out_typ_c5^2 + out_typ_s5^2)*1e3/amp_typ_mv*100

* Check the heater swing against the supply
let plateau = window_start + period/4
meas tran heater_high find v(heater_typ) at=$&plateau
meas tran supply find v(vdd) at=$&window_stop
let swing_error_pct = 100*(1 - heater_high/supply)

echo "phase_cold_deg = $&phase_cold_deg"
echo "phase_typ_deg = $&phase_typ_deg"
echo "phase_hot_deg = $&phase_hot_deg"
echo "amp_cold_mv = $&amp_cold_mv"
echo "amp_typ_mv = $&amp_typ_mv"
echo "amp_hot_mv = $&amp_hot_mv"
echo "dc_typ_mv = $&dc_typ_mv"
echo "dc_over_amp = $&dc_over_amp"
echo "harmonic3_pct = $&harmonic3_pct"
echo "harmonic5_pct = $&harmonic5_pct"
echo "swing_error_pct = $&swing_error_pct"
rusage
.endc

.end
