* Beta-multiplier current reference

.subckt ola_bias vdd vss ib_gm ib_idac

* Degenerate the wide side, K = 4
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, L of 2 for matching
XM2a pbias nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units against XM1
XM2b pbias nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units against XM1
XM2c pbias nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units against XM1
XM2d pbias nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units against XM1
XR src vss vss sky130_fd_pr__res_high_po_0p69 l=62 $ about 30 kOhm, sets 2.5 uA a branch at tt

* Mirror the branch current to the outputs
* The mirror is lvt because pfet_01v8 needs about 1.3 V of gate drive at ss_cold, which leaves XM2 under 0.3 V.
XM3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, long L for output resistance
XM4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, diode
XM5a ib_gm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, half of the 5 uA
XM5b ib_gm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, half of the 5 uA
XM6 ib_idac pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=4 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 1.2 units, 3 uA: an LSB this large keeps the IDAC's span of codes within 4 to 59, and within 5% of 150 MHz at ff_hot

* Kick the loop out of its zero-current state
* The pull-up is gated by vss. Gated by nbias, it loses its drive when the ramp couples nbias up, and at ss_cold
* it then leaves sense low with the loop still off. Its current stays on after the start, near 0.13 uA at tt.
* Ten devices of L 8 make up the length. At W 0.42 a longer L, up to 20, falls in the same model bin where PCLM
* goes negative at ss, which ngspice refuses unless its model check is turned off.
XS1a sense vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1b pull1 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1c pull2 vss pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1d pull3 vss pull4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1e pull4 vss pull5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1f pull5 vss pull6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1g pull6 vss pull7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1h pull7 vss pull8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1i pull8 vss pull9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS1j pull9 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten in series, L of 8 for a valid bin at every corner
XS2 sense nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of XM1, outpulls the pull-up only once the loop runs
XS3 pbias sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick, sinks tens of uA at minimum width

.ends ola_bias
