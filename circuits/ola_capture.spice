* Phase capture

.subckt ola_capture vdd vss ctrl ph1 ph3 ph5 clk up up_s1 window
+ b0_p1 b0_p3 b0_p5 b1_p1 b1_p3 b1_p5 b2_p1 b2_p3 b2_p5 b3_p1 b3_p3 b3_p5 tr tf parity

* Copy the ring's biases
* ctrl carries one small gate of the capture alone, because more gate area there would add to
* the front end's lag. The PMOS bias is rebuilt from nbias at the CCO diode's current density.
Xpleg nbias ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the CCO's own leg, so nbias sits at the ring's bias
Xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the CCO's own diode
Xhold vss nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.5 pF, holds nbias while the stages switch
Xnleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the NMOS diode, a quarter of the CCO's current
Xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ a quarter of the CCO's diode at a quarter of its current, so pbias sits at ctrl
Xholdp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.5 pF, holds pbias while the stages switch

* Turn each direction change into a pulse
* pulse_n falls when up changes and rises once bank 3 has closed, when the up_late latch
* opens and takes the new level. The pulse thus ends on the banks' own timing at any CCO current.
Xpulse up up_late_n vss vss vdd vdd pulse_n sky130_fd_sc_hd__xor2_1 $ drives four ring-stage inputs and four gate inputs
Xcn3 c3_n c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, enables the keeper
Xcn3n c3_n c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, enables the keeper
Xslaten late c3 up vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, open while bank 3 is closed
Xolatep up_late_n late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and the XOR
Xolaten up_late_n late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and the XOR
Xklatep klatep up_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xclatep late c3 klatep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xclaten late c3_n klaten vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xklaten klaten up_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper

* Close each bank a quarter ring stage after the one before
* Each bank's gate opens with the pulse and closes when two copies of a ring stage have passed
* the pulse on. The first copy of bank K carries K more MIM units than the ring's node, which
* adds a quarter stage each, and the delay follows the ring's over current and corner because
* both stages see the ring's currents, slopes and loads.
Xpsa0 pa0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.42 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a sixth above the ring's starving PMOS, sets the bank spacing to a quarter stage
Xpia0 a0 pulse_n pa0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter
Xnia0 a0 pulse_n na0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter
Xnsa0 na0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's starving NMOS
Xca00 a0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the ring's own node capacitor
Xpsb0 pb0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the ring's starving PMOS
Xpib0 b0 a0 pb0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter
Xnib0 b0 a0 nb0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter
Xnsb0 nb0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's starving NMOS
Xcb0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the ring's own node capacitor
Xpic0 c0 b0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter, so b0 carries the ring's gate load
Xnic0 c0 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter, so b0 carries the ring's gate load
Xgate0 pulse_n c0 vss vss vdd vdd gate0 sky130_fd_sc_hd__nor2_1 $ five latch switches and an inverter
Xpgn0 gate0_n gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ enables the keepers once the bank has closed
Xngn0 gate0_n gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enables the keepers once the bank has closed

Xpsa1 pa1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.42 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a sixth above the ring's starving PMOS, sets the bank spacing to a quarter stage
Xpia1 a1 pulse_n pa1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter
Xnia1 a1 pulse_n na1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter
Xnsa1 na1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's starving NMOS
Xca10 a1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the ring's own node capacitor
Xca11 a1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one quarter stage of bank spacing
Xpsb1 pb1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the ring's starving PMOS
Xpib1 b1 a1 pb1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter
Xnib1 b1 a1 nb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter
Xnsb1 nb1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's starving NMOS
Xcb1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the ring's own node capacitor
Xpic1 c1 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter, so b1 carries the ring's gate load
Xnic1 c1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter, so b1 carries the ring's gate load
Xgate1 pulse_n c1 vss vss vdd vdd gate1 sky130_fd_sc_hd__nor2_1 $ three latch switches, an inverter and a MIM unit
Xpgn1 gate1_n gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ enables the keepers once the bank has closed
Xngn1 gate1_n gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enables the keepers once the bank has closed
Xcg1 gate1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ stands in for bank 0's two toggle latches, so every bank closes alike

Xpsa2 pa2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.42 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a sixth above the ring's starving PMOS, sets the bank spacing to a quarter stage
Xpia2 a2 pulse_n pa2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter
Xnia2 a2 pulse_n na2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter
Xnsa2 na2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's starving NMOS
Xca20 a2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the ring's own node capacitor
Xca21 a2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one quarter stage of bank spacing
Xca22 a2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one quarter stage of bank spacing
Xpsb2 pb2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the ring's starving PMOS
Xpib2 b2 a2 pb2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter
Xnib2 b2 a2 nb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter
Xnsb2 nb2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's starving NMOS
Xcb2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the ring's own node capacitor
Xpic2 c2 b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter, so b2 carries the ring's gate load
Xnic2 c2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter, so b2 carries the ring's gate load
Xgate2 pulse_n c2 vss vss vdd vdd gate2 sky130_fd_sc_hd__nor2_1 $ three latch switches, an inverter and a MIM unit
Xpgn2 gate2_n gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ enables the keepers once the bank has closed
Xngn2 gate2_n gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enables the keepers once the bank has closed
Xcg2 gate2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ stands in for bank 0's two toggle latches, so every bank closes alike

Xpsa3 pa3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.42 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a sixth above the ring's starving PMOS, sets the bank spacing to a quarter stage
Xpia3 a3 pulse_n pa3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter
Xnia3 a3 pulse_n na3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter
Xnsa3 na3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's starving NMOS
Xca30 a3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the ring's own node capacitor
Xca31 a3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one quarter stage of bank spacing
Xca32 a3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one quarter stage of bank spacing
Xca33 a3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one quarter stage of bank spacing
Xpsb3 pb3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the ring's starving PMOS
Xpib3 b3 a3 pb3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter
Xnib3 b3 a3 nb3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter
Xnsb3 nb3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's starving NMOS
Xcb3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the ring's own node capacitor
Xpic3 c3 b3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ring's inverter, so b3 carries the ring's gate load
Xnic3 c3 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's inverter, so b3 carries the ring's gate load
Xgate3 pulse_n c3 vss vss vdd vdd gate3 sky130_fd_sc_hd__nor2_1 $ three latch switches, an inverter and a MIM unit
Xpgn3 gate3_n gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ enables the keepers once the bank has closed
Xngn3 gate3_n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enables the keepers once the bank has closed
Xcg3 gate3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ stands in for bank 0's two toggle latches, so every bank closes alike

* Gate the phases with window
Xgated1 ph1 window vss vss vdd vdd gated1_n sky130_fd_sc_hd__nand2_1 $ one load on the tap, four latch inputs
Xgated3 ph3 window vss vss vdd vdd gated3_n sky130_fd_sc_hd__nand2_1 $ one load on the tap, four latch inputs
Xgated5 ph5 window vss vss vdd vdd gated5_n sky130_fd_sc_hd__nand2_1 $ one load on the tap, four latch inputs

* Run the toggles on both CCO edges while window is high
Xclock clk window vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1 $ one load on the counter clock, one flop clock and a latch
Xtoggle_r gclk toggle_r_n vss vss vdd vdd toggle_r toggle_r_n sky130_fd_sc_hd__dfxbp_1 $ toggles on each rising edge
Xpgclk gclk_n gclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, one latch switch and its keeper
Xngclk gclk_n gclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one latch switch
* The latch is open while gclk is low, so toggle_f takes toggle_r at each falling edge and lags
* it by half a cycle whatever state the two start in.
Xstoggle_fn toggle_f gclk_n toggle_r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, open while gclk is low
Xotoggle_fp toggle_f_n toggle_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xotoggle_fn toggle_f_n toggle_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xktoggle_fp ktoggle_fp toggle_f_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xctoggle_fp toggle_f gclk_n ktoggle_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xctoggle_fn toggle_f gclk ktoggle_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xktoggle_fn ktoggle_fn toggle_f_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper

* Sample the phases in four banks and the toggles in bank 0
* Each latch is an NMOS switch into a node held by a clocked keeper. A lone NMOS closes at one
* gate level for rising and falling inputs alike, where a transmission gate's two devices would
* close apart and widen every other step. The output is the inverse of the input, so the
* outputs give the phases and toggles in their own sense.
Xss0p1n s0p1 gate0 gated1_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos0p1p b0_p1 s0p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos0p1n b0_p1 s0p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks0p1p ks0p1p b0_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs0p1p s0p1 gate0 ks0p1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs0p1n s0p1 gate0_n ks0p1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks0p1n ks0p1n b0_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss0p3n s0p3 gate0 gated3_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos0p3p b0_p3 s0p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos0p3n b0_p3 s0p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks0p3p ks0p3p b0_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs0p3p s0p3 gate0 ks0p3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs0p3n s0p3 gate0_n ks0p3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks0p3n ks0p3n b0_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss0p5n s0p5 gate0 gated5_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos0p5p b0_p5 s0p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos0p5n b0_p5 s0p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks0p5p ks0p5p b0_p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs0p5p s0p5 gate0 ks0p5p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs0p5n s0p5 gate0_n ks0p5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks0p5n ks0p5n b0_p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss1p1n s1p1 gate1 gated1_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos1p1p b1_p1 s1p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos1p1n b1_p1 s1p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks1p1p ks1p1p b1_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs1p1p s1p1 gate1 ks1p1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs1p1n s1p1 gate1_n ks1p1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks1p1n ks1p1n b1_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss1p3n s1p3 gate1 gated3_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos1p3p b1_p3 s1p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos1p3n b1_p3 s1p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks1p3p ks1p3p b1_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs1p3p s1p3 gate1 ks1p3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs1p3n s1p3 gate1_n ks1p3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks1p3n ks1p3n b1_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss1p5n s1p5 gate1 gated5_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos1p5p b1_p5 s1p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos1p5n b1_p5 s1p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks1p5p ks1p5p b1_p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs1p5p s1p5 gate1 ks1p5p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs1p5n s1p5 gate1_n ks1p5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks1p5n ks1p5n b1_p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss2p1n s2p1 gate2 gated1_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos2p1p b2_p1 s2p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos2p1n b2_p1 s2p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks2p1p ks2p1p b2_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs2p1p s2p1 gate2 ks2p1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs2p1n s2p1 gate2_n ks2p1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks2p1n ks2p1n b2_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss2p3n s2p3 gate2 gated3_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos2p3p b2_p3 s2p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos2p3n b2_p3 s2p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks2p3p ks2p3p b2_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs2p3p s2p3 gate2 ks2p3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs2p3n s2p3 gate2_n ks2p3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks2p3n ks2p3n b2_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss2p5n s2p5 gate2 gated5_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos2p5p b2_p5 s2p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos2p5n b2_p5 s2p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks2p5p ks2p5p b2_p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs2p5p s2p5 gate2 ks2p5p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs2p5n s2p5 gate2_n ks2p5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks2p5n ks2p5n b2_p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss3p1n s3p1 gate3 gated1_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos3p1p b3_p1 s3p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos3p1n b3_p1 s3p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks3p1p ks3p1p b3_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs3p1p s3p1 gate3 ks3p1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs3p1n s3p1 gate3_n ks3p1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks3p1n ks3p1n b3_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss3p3n s3p3 gate3 gated3_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos3p3p b3_p3 s3p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos3p3n b3_p3 s3p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks3p3p ks3p3p b3_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs3p3p s3p3 gate3 ks3p3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs3p3n s3p3 gate3_n ks3p3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks3p3n ks3p3n b3_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss3p5n s3p5 gate3 gated5_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with its bank
Xos3p5p b3_p5 s3p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos3p5n b3_p5 s3p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks3p5p ks3p5p b3_p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs3p5p s3p5 gate3 ks3p5p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs3p5n s3p5 gate3_n ks3p5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks3p5n ks3p5n b3_p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss0trn s0tr gate0 toggle_r_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with bank 0
Xos0trp tr s0tr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos0trn tr s0tr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks0trp ks0trp tr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs0trp s0tr gate0 ks0trp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs0trn s0tr gate0_n ks0trn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks0trn ks0trn tr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xss0tfn s0tf gate0 toggle_f_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, closes with bank 0
Xos0tfp tf s0tf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xos0tfn tf s0tf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xks0tfp ks0tfp tf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcs0tfp s0tf gate0 ks0tfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcs0tfn s0tf gate0_n ks0tfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xks0tfn ks0tfn tf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper

* Hold toggle_f from the synchroniser's catching edge
* The latch is open from the change of up until up_s1 follows it, and closes a clock-to-Q after
* the catching edge, a quarter cycle or more before toggle_f next changes.
Xpending up up_s1 vss vss vdd vdd pending sky130_fd_sc_hd__xor2_1 $ one latch switch and an inverter
Xppend pending_n pending vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, one latch switch
Xnpend pending_n pending vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one latch switch
Xsholdn hold pending toggle_f_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, passes a high above the output's threshold at ss_cold, open until the catching edge
Xoholdp parity hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xoholdn parity hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and one output
Xkholdp kholdp parity vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
Xcholdp hold pending kholdp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xcholdn hold pending_n kholdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the keeper while the switch is on
Xkholdn kholdn parity vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
.ends ola_capture
