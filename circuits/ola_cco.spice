* Current-starved ring oscillator

.subckt ola_cco vdd vss ctrl clk_out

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
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ sets 150 MHz at 16 to 18 uA over the corners

* Stage 2
Xps2 p2 ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the diode, L chosen so the ss and ff frequencies meet
Xpi2 n2 n1 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, strong against the starved current at every corner
Xni2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, strong against the starved current at every corner
Xns2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS diode
Xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ sets 150 MHz at 16 to 18 uA over the corners

* Stage 3
Xps3 p3 ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the diode, L chosen so the ss and ff frequencies meet
Xpi3 n3 n2 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, strong against the starved current at every corner
Xni3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, strong against the starved current at every corner
Xns3 s3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS diode
Xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ sets 150 MHz at 16 to 18 uA over the corners

* Buffer the ring onto the counter clock
Xpo1 o1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, so its crowbar on the slow ring edge stays low
Xno1 o1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, so its crowbar on the slow ring edge stays low
Xpo2 clk_out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives a clkbuf_4 and 10 fF in under 100 ps
Xno2 clk_out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives a clkbuf_4 and 10 fF in under 100 ps

.ends
