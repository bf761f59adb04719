* Current-starved ring oscillator

.subckt ola_cco vdd vss ctrl clk_out ph0 ph1 ph2 ph3 ph4 ph5
* Rising edges at successive sixths of a cycle:
* ph0 n1 rising, ph1 n2 falling, ph2 n3 rising, ph3 n1 falling, ph4 n2 rising, ph5 n3 falling

* Take the control current
Xdiode ctrl ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.42 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ narrow enough for strong inversion, so ctrl sits at least 0.45 V below vdd at ff_hot and the gm output stays saturated

* Bias the NMOS starving devices
Xpleg nbias ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ a quarter of the diode, to keep ctrl light
Xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a starving NMOS, which restores the 1:2 of the leg

* Stage 1
Xps1 p1 ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the diode, L chosen so the ss and ff frequencies meet
Xpi1 n1 n3 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, strong against the starved current at every corner
Xni1 n1 n3 s1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, strong against the starved current at every corner
Xns1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS diode
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ least MIM width, for 150 MHz near 16 to 18 uA with the taps' load

* Stage 2
Xps2 p2 ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the diode, L chosen so the ss and ff frequencies meet
Xpi2 n2 n1 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, strong against the starved current at every corner
Xni2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, strong against the starved current at every corner
Xns2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS diode
Xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ least MIM width, for 150 MHz near 16 to 18 uA with the taps' load

* Stage 3
Xps3 p3 ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the diode, L chosen so the ss and ff frequencies meet
Xpi3 n3 n2 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, strong against the starved current at every corner
Xni3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, strong against the starved current at every corner
Xns3 s3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS diode
Xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ least MIM width, for 150 MHz near 16 to 18 uA with the taps' load

* Tap every ring node alike
* Both tap devices are lvt, so that the tap's threshold follows the level at which the ring's
* rising and falling crossings are a sixth of a cycle apart (within 6% over the corners).
Xpa1 a1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt at its least L, sets the tap's threshold with the NMOS
Xna1 a1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, its L sets the tap's threshold with the PMOS
Xpa2 a2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt at its least L, sets the tap's threshold with the NMOS
Xna2 a2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, its L sets the tap's threshold with the PMOS
Xpa3 a3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt at its least L, sets the tap's threshold with the NMOS
Xna3 a3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, its L sets the tap's threshold with the PMOS

* Sharpen the taps
* Each tap drives one minimum inverter alone, so its slow rising edge adds little skew.
Xpe1 e1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, the tap's only load
Xne1 e1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap's only load
Xpe2 e2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, the tap's only load
Xne2 e2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap's only load
Xpe3 e3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, the tap's only load
Xne3 e3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap's only load

* Split each node into true and complement phases
* The true phase passes an always-on transmission gate, so that both phases of a node
* see one stage after the sharpened tap and their edges stay close.
Xpg1 ph0 vss e1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay matched to the complement's inverter
Xng1 ph0 vdd e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay matched to the complement's inverter
Xpb1 ph3 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, drives one gate input
Xnb1 ph3 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate input
Xpg2 ph4 vss e2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay matched to the complement's inverter
Xng2 ph4 vdd e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay matched to the complement's inverter
Xpb2 ph1 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, drives one gate input
Xnb2 ph1 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate input
Xpg3 ph2 vss e3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay matched to the complement's inverter
Xng3 ph2 vdd e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay matched to the complement's inverter
Xpb3 ph5 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, drives one gate input
Xnb3 ph5 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate input

* Load e1 and e2 as the clock path loads e3
Xpc1 dummy1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of the clock path's first inverter
Xnc1 dummy1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the clock path's first inverter
Xpc2 dummy2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of the clock path's first inverter
Xnc2 dummy2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the clock path's first inverter

* Buffer n3 onto the counter clock
Xpc3 c3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, keeps the load on e3 equal to the other two
Xnc3 c3 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the load on e3 equal to the other two
Xpo3 clk_out c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives a clkbuf_4 and 10 fF in under 100 ps
Xno3 clk_out c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives a clkbuf_4 and 10 fF in under 100 ps

.ends
