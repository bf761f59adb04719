* Cascoded input transconductor

.subckt ola_gm vdd vss inp inn out ib

* Mirror the reference into the tail
Xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, holds ib near 0.7 V with 5 uA, inside the bias output's compliance
Xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 16 units, about 77 uA at its lower drain voltage

* Bias the cascode gates
* The regular-Vt shifter over the lvt cascode holds the pair near 0.2 V drain-source at every corner.
Xsink bias_gate ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, about 0.5 uA
Xbias_diode bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries the 0.5 uA
Xbias_source cascode bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the 0.5 uA into the shifter
Xshift cascode cascode tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion for a Vgs above the cascode's

* Split each input into two units for the common-centroid quad
Xinp1 drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74 $ W/L of 208 for gm/Id near 23, WL of 13 um2 a side for offset, L of 0.25 for less overlap capacitance than 0.2
Xinp2 drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74 $ second unit of the inp side
Xinn1 drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74 $ first unit of the inn side
Xinn2 drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74 $ second unit of the inn side

* Cascode the pair
* Without them the gate-drain capacitance of the inn side is multiplied by the gain of about 4 to ctrl.
Xcas_p mirror cascode drain_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm well above the pair's gds, small drain capacitance
Xcas_n out cascode drain_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches Xcas_p

* Mirror the inp side onto out
Xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ L of 1 for offset, W/L of 16 keeps Xmirror saturated with ctrl 0.4 V below vdd at ff_hot
Xmirror out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches Xdiode
.ends
