* Binary-weighted current-steering IDAC

.subckt ola_idac vdd vss ib code5 code4 code3 code2 code1 code0 half out

* Mirror the reference
Xref1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit, long for matching and output resistance, four set the LSB to ib/4
Xref2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit, long for matching and output resistance, four set the LSB to ib/4
Xref3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit, long for matching and output resistance, four set the LSB to ib/4
Xref4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit, long for matching and output resistance, four set the LSB to ib/4

* Source the fixed part
* It sources two units into out, so that the codes needed over the corners sit inside 4 to 59.
Xfix1 pfix ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xfix2 pfix ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xfdiode pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L of 2 for about 0.2 V of overdrive at 2 uA, under the 0.5 V that ctrl leaves at ff_hot
Xfsource out pfix vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xfdiode, L of 2 for output resistance at ctrl

* Steer bit 5
Xu5_1 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_2 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_3 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_4 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_5 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_6 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_7 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_8 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_9 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_10 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_11 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_12 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_13 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_14 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_15 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_16 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_17 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_18 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_19 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_20 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_21 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_22 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_23 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_24 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_25 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_26 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_27 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_28 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_29 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_30 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_31 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu5_32 tail5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xon5 out on5 tail5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ width follows the group current, so every tail sits at the same voltage
Xoff5 vdd off5 tail5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ same as the out side
Xinvoff5 code5 vss vss vdd vdd off5 sky130_fd_sc_hd__inv_1 $ complement drive
Xinvon5 off5 vss vss vdd vdd on5 sky130_fd_sc_hd__inv_1 $ true drive

* Steer bit 4
Xu4_1 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_2 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_3 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_4 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_5 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_6 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_7 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_8 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_9 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_10 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_11 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_12 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_13 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_14 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_15 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu4_16 tail4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xon4 out on4 tail4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ width follows the group current, so every tail sits at the same voltage
Xoff4 vdd off4 tail4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ same as the out side
Xinvoff4 code4 vss vss vdd vdd off4 sky130_fd_sc_hd__inv_1 $ complement drive
Xinvon4 off4 vss vss vdd vdd on4 sky130_fd_sc_hd__inv_1 $ true drive

* Steer bit 3
Xu3_1 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu3_2 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu3_3 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu3_4 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu3_5 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu3_6 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu3_7 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu3_8 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xon3 out on3 tail3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ width follows the group current, so every tail sits at the same voltage
Xoff3 vdd off3 tail3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as the out side
Xinvoff3 code3 vss vss vdd vdd off3 sky130_fd_sc_hd__inv_1 $ complement drive
Xinvon3 off3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_1 $ true drive

* Steer bit 2
Xu2_1 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu2_2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu2_3 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu2_4 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xon2 out on2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ width follows the group current, so every tail sits at the same voltage
Xoff2 vdd off2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the out side
Xinvoff2 code2 vss vss vdd vdd off2 sky130_fd_sc_hd__inv_1 $ complement drive
Xinvon2 off2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_1 $ true drive

* Steer bit 1
Xu1_1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xu1_2 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xon1 out on1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoff1 vdd off1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the out side
Xinvoff1 code1 vss vss vdd vdd off1 sky130_fd_sc_hd__inv_1 $ complement drive
Xinvon1 off1 vss vss vdd vdd on1 sky130_fd_sc_hd__inv_1 $ true drive

* Steer bit 0
Xu0_1 tail0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit
Xon0 out on0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoff0 vdd off0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the out side
Xinvoff0 code0 vss vss vdd vdd off0 sky130_fd_sc_hd__inv_1 $ complement drive
Xinvon0 off0 vss vss vdd vdd on0 sky130_fd_sc_hd__inv_1 $ true drive

* Steer the half cell
Xhalf1 tailh ib mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ two units in series, about half a unit
Xhalf2 mid ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ two units in series, about half a unit
Xonh out onh tailh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoffh vdd offh tailh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the out side
Xinvoffh half vss vss vdd vdd offh sky130_fd_sc_hd__inv_1 $ complement drive
Xinvonh offh vss vss vdd vdd onh sky130_fd_sc_hd__inv_1 $ true drive

* Fill the array with dummies
Xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy8 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy9 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array
Xdummy10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fills the 9 by 9 array

.ends
