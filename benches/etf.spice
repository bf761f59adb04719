* Bench electro-thermal filter

.subckt etf heater vss outp outn params: amp=1m tk=300.15

* Set the ladder constants
* Silicon's thermal diffusivity falls as T^-1.8 (van Vroonhoven and Makinwa, "Thermal diffusivity
* sensing: a new temperature sensing paradigm", CICC 2011), so every section's time constant is
* scaled by (tk/300.15)^1.8. The scale is put on the thermal resistances, and the capacitances stay fixed.
* Node voltages are temperature rises in K, resistances are in K/W and the heater power is injected as 1 A per W.
* The heater is a light 1 MOhm load because the gain below takes the heater's swing as vdd. A buf_4 has about
* 1 kOhm of pull-up at tt, which would lower the amplitude by 10% into 2 kOhm.
.param rheater = 1meg
.param scale = {pow(tk/300.15, 1.8)}
.param rsection = {1k*scale}
.param csection = 5.336913p
.param rend = {4*rsection}
.param omega = {2*3.141592653589793*1.171875e6}

* Compute the ladder impedance from heater to tap at the drive frequency
* The complex recursion runs from the far end towards the heater in real and imaginary parts.
.param y4_re = {1/rend}
.param y4_im = {omega*csection}
.param z4_re = {y4_re/(y4_re*y4_re + y4_im*y4_im)}
.param z4_im = {-y4_im/(y4_re*y4_re + y4_im*y4_im)}
.param a3_re = {rsection + z4_re}
.param a3_im = {z4_im}
.param y3_re = {a3_re/(a3_re*a3_re + a3_im*a3_im)}
.param y3_im = {omega*csection - a3_im/(a3_re*a3_re + a3_im*a3_im)}
.param z3_re = {y3_re/(y3_re*y3_re + y3_im*y3_im)}
.param z3_im = {-y3_im/(y3_re*y3_re + y3_im*y3_im)}
.param a2_re = {rsection + z3_re}
.param a2_im = {z3_im}
.param y2_re = {a2_re/(a2_re*a2_re + a2_im*a2_im)}
.param y2_im = {omega*csection - a2_im/(a2_re*a2_re + a2_im*a2_im)}
.param z2_re = {y2_re/(y2_re*y2_re + y2_im*y2_im)}
.param z2_im = {-y2_im/(y2_re*y2_re + y2_im*y2_im)}
.param a1_re = {rsection + z2_re}
.param a1_im = {z2_im}
.param y1_re = {a1_re/(a1_re*a1_re + a1_im*a1_im)}
.param y1_im = {omega*csection - a1_im/(a1_re*a1_re + a1_im*a1_im)}
.param z1_re = {y1_re/(y1_re*y1_re + y1_im*y1_im)}
.param z1_im = {-y1_im/(y1_re*y1_re + y1_im*y1_im)}
.param a0_re = {rsection + z1_re}
.param a0_im = {z1_im}
.param y0_re = {a0_re/(a0_re*a0_re + a0_im*a0_im)}
.param y0_im = {omega*csection - a0_im/(a0_re*a0_re + a0_im*a0_im)}
.param z0_mag = {1/sqrt(y0_re*y0_re + y0_im*y0_im)}
.param z1_mag = {sqrt(z1_re*z1_re + z1_im*z1_im)}
.param a0_mag = {sqrt(a0_re*a0_re + a0_im*a0_im)}
.param ztap = {z0_mag*z1_mag/a0_mag}

* Scale the thermopile to amp
* A 0 to vdd square wave on the heater has a power fundamental of (2/pi) vdd^2/rheater.
.param power_fundamental = {2/3.141592653589793*vdd*vdd/rheater}
.param emf_gain = {amp/(ztap*power_fundamental)}

* Load the heater and inject its power
Rheater heater vss {rheater}
Bpower vss t0 I = {1/rheater}*V(heater,vss)*V(heater,vss)

* Build the RC ladder
C0 t0 vss {csection}
R1 t0 t1 {rsection}
C1 t1 vss {csection}
R2 t1 t2 {rsection}
C2 t2 vss {csection}
R3 t2 t3 {rsection}
C3 t3 vss {csection}
R4 t3 t4 {rsection}
C4 t4 vss {csection}
Rend t4 vss {rend}

* Read the second node through 10 kOhm per leg at 0.9 V
Vreference middle vss 0.9
Ep leg_p middle t1 vss {emf_gain/2}
En leg_n middle t1 vss {-emf_gain/2}
Rp leg_p outp 10k
Rn leg_n outn 10k
.ends
