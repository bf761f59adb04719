Design failures
===============

Each failure met while designing, with its cause and its fix.

Reference start-up too slow at ss_cold
--------------------------------------
The start-up's pull-up was first gated by the NMOS bias node. The supply ramp couples that node
up to about 0.5 V with no current flowing, so the pull-up lost its drive, the kick stayed weak
and the loop started only after about 8 us at ss_cold (startup bench, 3.6 us after the crossing).
The pull-up is now gated by vss, and the sense device was cut to a fifth of the NMOS unit.

Start-up current left running
-----------------------------
One pfet_01v8 of 0.42/20 um as the always-on pull-up drew 0.54 uA after the start. A long stack
in series draws about 0.13 uA at tt. The kit has no pfet_01v8 bin beyond 20 um of length.

Start-up band measure voided the run
------------------------------------
The upper edge of the 2% band was first measured on its own, and that measure fails when the
current never overshoots, which voids the run. The bench now measures the last crossing of
the absolute error with the band.

Sequencer double-clocked behind d_cosim
---------------------------------------
With the adc_bridge thresholds apart (0.8 and 1.0 V), the bridge passes an unknown state while
the clock crosses between them, and the Verilog posedge fires on both 0 to x and x to 1, so
every flop clocked twice. Both thresholds are now set to half the supply, which gives a clean
0 to 1 step.

Control-section arithmetic in the decks
---------------------------------------
In an ngspice .control section, ``>`` in a ``let`` is read as an output redirect, and braces are
not evaluated in ``tran`` arguments. The decks use ``gt``, ``floor`` and plain numbers there.

Input-side Miller capacitance set the lag
-----------------------------------------
A plain pair with a mirror load into the CCO's control node gave 0.91 degrees of lag at tt
before the IDAC was added, because the control node's gain of about 4 multiplies the inn
side's gate-drain capacitance. lvt cascodes on both pair drains removed it.

Cascode bias left the mirror-side cascode in triode when hot
-------------------------------------------------------------
With an lvt level shifter the pair's drain-source voltage grew with temperature and left the
mirror-side cascode at 0.08 V at ss_hot. A regular-Vt shifter holds the pair near 0.2 V.

First-cut gm too low
--------------------
The first gm stage gave 0.72 mS, because the tail lost current at its low drain voltage and the
pair's output conductance drained signal into a small cascode. A tail of 16 units at L = 2, a
20 um cascode and a pair W/L above 200 gave 0.81 mS.

ETF amplitude low by 10%
------------------------
A 2 kOhm heater loaded the buffer's pull-up of about 1 kOhm, and the amplitude, which assumes a
full swing, came out 10% low. The heater is now a light 1 MOhm load.

Supply that stepped instead of ramping
--------------------------------------
A source with both a DC value and a PWL starts the transient from the DC operating point, so
the supply stepped. Ramped sources now carry only the PWL.

Ring oscillator at 2 GHz
------------------------
Near-minimum inverters with nothing but their own nodes ran the ring at about 2 GHz. Each stage
now has a MIM capacitor, and each starving device carries half the control current.

CCO spread over corners from standard-Vt inverters
--------------------------------------------------
With minimum standard-Vt inverters the frequency followed their thresholds, and the current for
150 MHz ran from 10.3 uA (ff_hot) to 25.7 uA (ss_cold). lvt inverters that are strong against
the starved current bring the spread to about 3%. The mirror length of 0.42 um balances the slow
and fast corners, which L = 0.35 and L = 0.5 tipped in opposite directions.

Slow control-node pole
----------------------
1:1 mirrors from a 6/0.5 um diode gave a 1.04 ns pole on ctrl. A wider diode with 1:2 starving
mirrors and a 1:4 bias leg gives 0.70 ns at tt.

Systematic IDAC DNL at the MSB carry
------------------------------------
With equal minimum switches the MSB group's tail sat lower and its units lost current through
their output resistance, for -0.18 LSB at 31 to 32. Switch width now follows group current.

IDAC unit mismatch
------------------
Units of 0.5/4 um ran near gm/Id of 15, with a unit sigma of 3 to 4% and up to 0.49 LSB of DNL at
the MSB in four samples. Units of 0.6/8 um give 1.4 to 1.8%.

Control-node headroom at ff_hot
-------------------------------
The wide lvt control diode (14.4/0.42 um) that kept the control-node pole short ran in weak
inversion and sat only about 0.24 V below vdd at ff_hot. The gm stage's output mirror then left
saturation and sank about 11.8 uA at the ETF's DC, and with the 8-unit fixed part on top the
IDAC could not bring the CCO down to 150 MHz with a 1 mV ETF: the lag bench at ff_hot stopped
with code 0 at 170.2 MHz (schematic, the lag bench of this fix run on the circuits of commit
939d3b5). The diode is now 2.4/0.42 um with the starving devices and the bias leg scaled with
it, and ctrl sits 0.501 V below vdd at ff_hot at the search code (lag bench, ff_hot, schematic).

Front-end gain halved at ff_hot
-------------------------------
With the gm stage's output mirror in triode at ff_hot, about 0.3 uA of each 0.93 uA IDAC step
went into the gm stage's own output, and K, the CCO's frequency per mV of ETF amplitude, fell
from 6.6 MHz/mV at tt to 3.5 MHz/mV there. With ctrl 0.50 V below vdd the mirror stays
saturated, and K now runs from 4.86 MHz/mV (ss_hot) to 7.51 MHz/mV (ff_cold), with 6.78 at tt
and 5.79 at ff_hot (lag bench, every corner, schematic, commit 910a57b, with the CCO and its
clock buffer as the gm stage's load).

IDAC span over the corners
--------------------------
The IDAC's unit current follows the beta multiplier, from 0.53 uA at ss_cold to 0.95 uA at
ff_hot, and the gm stage's gm per unit falls with temperature. The codes needed run from a 1 mV
ETF with 4 sigma of offset one way to the 10 mV test's DC with 4 sigma the other way. With the
IDAC's reference output at 1.1 mirror units and a fixed part of three sinking units, they ran
from 0.86 (ff_hot) to 56.3 (ss_cold), 55.4 codes, more than the range of 4 to 59 holds. The IDAC's reference output is now 1.2 mirror units, which
makes the LSB larger by a fifth, and the fixed part sources two units into ctrl instead of
sinking eight. The codes needed now run from 5.57 (ff_hot) to 56.1 (ss_cold) (lag bench, every
corner, schematic), and the LSB at ff_hot is 0.948 uA, 4.8% of 150 MHz.

Start-up pull-up in a rejected model bin
----------------------------------------
The pull-up of four pfet_01v8 of 0.42/20 um in series falls in a bin whose Pclm is −0.00102 at
ss, and ngspice stops on it ("Fatal: Pclm = -0.00102272 is not positive") unless its model check
is turned off. Ten devices of 0.42/8 um in series take a valid bin at every corner.

Reference benches loaded by stand-ins
-------------------------------------
The startup and bias_loop benches loaded the reference with stand-in diodes, and the gm bench
took an ideal 5 uA where ola_bias gives 3.79 uA at ss_cold and 7.42 uA at ff_hot. The lag bench
ran at code 13 with no ETF DC, an operating point that the circuit never reaches. The startup and
bias_loop benches now load ib_gm and ib_idac with the real gm stage and the IDAC at code 32, the
gm bench takes its reference from ola_bias, and the lag bench runs at each corner's search code
with the bench ETF's DC on the inputs.

Sign-off too slow for two cores
-------------------------------
The whole sign-off took 279 CPU-minutes. That fit 45 minutes on eight cores but not the two
hours that CI allows on two, and CI stopped it. ngspice spent the time in the kit's counter
cells. With d_cosim in a circuit, ngspice lowers trtol from 7 to 1, and the counter's 556
transistors switching at the CCO's rate then held the step near 30 ps. Every bench now uses the
KLU solver. The top bench keeps trtol at 7 (`set xtrtol=7`) with device bypass and a 100 ps
step, and the search bench runs the counter as its cycle-true model in d_cosim, with trtol 7,
device bypass and a 300 ps step. Against a 5 ps step, the 300 ps step reads the CCO alone about
0.7% slow.

Counter flops jumping states at a 300 ps step
---------------------------------------------
With trtol 7 and a 300 ps step in the top bench, single steps spanned a whole CCO clock edge,
and the counter's flops settled in wrong states, so 7 of about 1100 edges counted wrongly at tt
(count_errors 33). The top bench now keeps a 100 ps step, at which the counter counted exactly.

Ring start under Gear integration
---------------------------------
The three-stage ring starts from its balanced state only by numerical noise in the simulator.
With Gear integration it started 1.3 us later than with the trapezoidal rule, and in the search
bench at tt it did not start within 7.3 us, so the search ran on a silent CCO. The benches keep
the trapezoidal rule.

Start-up figure moved by device bypass
--------------------------------------
With device bypass set for every bench, the startup bench read 0 us at tt instead of 0.415 us,
because bypass skipped the slow start-up transient of the reference. Bypass is now set only in
the top and search decks, whose figures come after the reference has settled, and the startup
bench again reads 0.415 us at tt.

8-bit counter too slow to simulate in the whole circuit
-------------------------------------------------------
The 8-bit counter with skip, a strobe synchroniser and a word latch (at that time not yet in
the whole circuit) clocks 20 flops and a three-buffer clock tree where the 7-bit counter clocked
11 flops behind one buffer. In the top bench at tt it counted exactly (totals 56 and −42, equal
to the edges in the waveform) but took 2749 s of CPU against 1420 to 1601 s for the 7-bit counter
in the CI run of commit d1ae51b, and over the first 3 us of the same deck 355 s against 153 s.
With device bypass the counter bench alone fell from about 5 to 2.8 CPU-minutes a corner. Five
top runs at that rate would take 229 CPU-minutes, above the 200 that the whole sign-off may
take, so the counter waits for a cheaper whole-circuit bench or for clock gating of its idle
flops (runs on a working copy of commit d1ae51b).

Longer steps for the whole-circuit bench
----------------------------------------
To bring the top bench's CPU time down, its maximum step was raised from 100 ps. At 250 ps one
edge was counted wrongly at tt (count_errors 1). At 200 ps the counter counted exactly, but the
search landed on code 36 instead of 35, the resolved totals moved from 55.44 and −42.70 to 57.74
and −45.79, and the CPU time fell by only 17% (2269 s against the 100 ps run's 2749 s), because
each longer step took more Newton iterations (top bench at tt, schematic, working copy of commit
d1ae51b with the 8-bit counter). The bench keeps its 100 ps step.

Idle devices still cost simulation time
---------------------------------------
Gating the counter's clock while the counter is held in reset saved only 4% of the counter
bench's CPU time (305 s against 318 s at tt, run one after the other under the same load).
ngspice evaluates every transistor at the first Newton iteration of every time point, and device
bypass can skip only the later iterations, so an idle flop costs about a third of a switching
one. The whole circuit's CPU time therefore follows its transistor count. The gate stays,
because it also stops the counter's clock power while the counter is held. The sequencer's input
buffers in the whole-circuit benches were replaced by their gate capacitance (102 transistors
fewer), and the capture was rebuilt with hand-made latches (272 transistors instead of about
1000).

Phase capture: first cuts
-------------------------
A capture with 32 kit flops, delay stages with MIM loads and a 20 ps step cost 3564 s of CPU in
its bench at tt, with 14 and 19 changes on the wrong edge at 150 and 240 MHz. Its rebuild ran
into these faults, each with its fix:

- A long-L keeper (0.42/1 um) in the hand-made latch still beat the nand2_1 that writes it, so no
  latch ever wrote. The keeper is now clocked.
- A transmission-gate latch, whose NMOS and PMOS switch off at different times, gave sectors of
  3.6 and 4.6 steps at 240 MHz. It was replaced by a lone NMOS switch, which passes a weak high
  at ss_cold (below).
- Ending the pulse with starved stages driven by up gave 40 to 50 ps between rising and falling
  changes. The pulse now ends on bank 3's own chain (3 to 16 ps at tt).
- A bank delay made of an NMOS-starved discharge drifted 11% against the CCO period between 150
  and 240 MHz, and a two-stage NMOS-then-PMOS replica 16%. Copies of the ring's own stage drift
  about 4%, and the banks use them.

Two faults remain in the capture of this commit (capture bench, every corner, schematic). The
bank spacing is set by MIM units while the ring's node is mostly gate capacitance, so the step
between banks is about one step at tt, 1.3 steps at ss (high capacitors) and 0.6 to 0.8 at ff
(low capacitors): the ss corners do not decode, and ff has a DNL of 1.1 to 1.5 steps. And with
three phases a bank, half the sector boundaries are rising inputs of the latch and half
falling, which gives sectors that alternate by about 10% at tt. At tt the capture has 24 steps,
a DNL of 0.32 and 0.50 step at 150 and 240 MHz, and no consistency error.

Capture's bias gates on ctrl
----------------------------
With the capture's eight starving PMOS and its bias leg on ctrl, about 11 um of gate at
0.42 um length joined the CCO's own 6 um there, and the front end's lag rose from 0.876 to
1.0025 degrees at tt, over the 1.0-degree limit (lag bench, tt, schematic, capture in the
working copy). The capture now rebuilds a PMOS bias from its own NMOS copy, so ctrl carries one
0.6/0.42 um gate of the capture, and the lag is 0.876 degrees at tt again. The banks, tuned on
ctrl itself, then ran at slightly other currents: 23 steps at 150 MHz and 19 at 240 MHz at tt,
against 24 and 24 before (capture bench, tt).

Capture bank spacing over corners and frequency
-----------------------------------------------
A second version of the banks, not in this commit, set each bank step with copies of a ring
node's whole load (a MIM unit and the gate area of the ring's next stage and tap) on a falling
ring-stage copy, used transmission-gate latches with clocked keepers, and fed the phases through
hand-made NAND gates of equal drive. It brought the bank spacing to about 1.04 steps at ss_cold
and 0.89 at ff_hot at 150 MHz, against 1.2 to 1.4 and 0.5 to 0.6 before, with no consistency
error. It still misses: the spacing grows by 8 to 12% from 150 to 240 MHz at every corner, so
ss_cold at 240 MHz loses codes, and ff_hot reads a DNL of 0.51 and 0.72 step at 150 and 240 MHz
(capture bench, ss_cold and ff_hot only, schematic). Its first stage still takes its PMOS gates
from ctrl, which the lag cannot afford. Along the way, a transmission-gate latch with a weak
static keeper stuck the kit NAND near 0.5 V at ss_cold, and an unstarved first stage left bank
0's gate pulse below half the supply.

Sequencer idle behind a 39-bit d_cosim port
-------------------------------------------
The stored-code inputs widened the sequencer's one bridged input vector from 32 to 39 bits,
and every whole-circuit deck then ran with the sequencer's outputs held low. d_cosim's Icarus
shim passes at most 32 bits a port: a one-port check with a pulse on its 33rd bit gave no output
edge, while the same check at 32 bits passed it. The clock and reset sat in the lost bits. The
capture's code now has a port of its own, and the mixed bench's counter clock a third, since the
shim fills several ports in their declared order.

Reset test out of date with the word input
------------------------------------------
The sequencer's reset testbench still drove the msb port after the word input had replaced it,
so it did not compile. It now drives the word and the capture's code, and holds every input
unknown in reset.

Counter model's direction taken in a race
-----------------------------------------
In the first mixed whole-circuit runs the model's raw totals moved with the time step while
its own exactness row read 0 counts: 55 and −41 at 200 ps, 51 and −42 at 300 ps, 50 and −52 at
400 ps and 53 and −46 at 500 ps (top bench, tt), against edge-resolved totals of 53.3 to 54.0 and
−41.0 to −42.4. The model's second direction flop sampled the transistor flop's up_s1 on the same
rising edge of the counter clock that makes up_s1 change, and behind the bridges d_cosim delivers
those two events in either order, so the model turned its direction a cycle early at some
changes. The model now holds up_s1 from the falling edge and passes it on at the next rising
edge, where up_s1 has settled. The transistor counter's second flop gets the same value.

Icarus shim reports taken for errors
------------------------------------
The mixed bench's log check failed every run on lines such as "Error: time reversal
(2.403893e-06->2.403871194e-06) in Icarus Shim VPI!" and on d_cosim's "XSPICE time is behind
vtime". Both appear when ngspice steps back after the Verilog has run ahead, and the input then
reaches the Verilog a little late (at most 41 ps at tt at steps of 300 ps to 1 ns). The bench now
reads each report's two times, fails on any other error line or on a report it cannot parse, and
fails a run whose latest input is more than 100 ps late. The first sign-off with that check
stopped at ff_cold and ff_hot on "Cosim  1.35323Error: time reversal", because ngspice's stdout
and the shim's stderr went to one file and the shim's line landed inside d_cosim's. The bench
now keeps the two streams in separate files.

Mixed bench's step
------------------
The mixed whole-circuit bench was run at tt at steps of 100 ps to 5 ns (top bench, one run each,
with the counter model's direction taken from the falling edge). The spread is the largest
distance of a change's captured fraction from the median, against the fraction that the
transistor direction flop shows in the waveform:

==========  ===========  ==========  ==========  ===================  ==========  ========
Step        Search code  CCO error   Raw totals  Resolved totals      Spread      CPU
==========  ===========  ==========  ==========  ===================  ==========  ========
100 ps      36           +0.21%      56, −43     54.49, −42.11        1.8 steps   1223 s
200 ps      36           −0.13%      55, −41     53.77, −42.39        1.8 steps   756 s
300 ps      36           −0.24%      51, −42     53.35, −41.46        2.2 steps   1025 s
500 ps      36           −0.06%      55, −44     54.07, −42.71        25.7 steps  963 s
1 ns        36           −0.04%      55, −44     53.19, −42.56        21.7 steps  941 s
2 ns        36           −0.21%      54, −42     54.16, −41.65        26.1 steps  881 s
5 ns        36           −0.56%      56, −44     54.39, −42.16        25.1 steps  883 s
==========  ===========  ==========  ==========  ===================  ==========  ========

Every step kept the search code and the model's exact count, but from 500 ps up the spread jumps
by a whole cycle. At 500 ps the transistor flop that takes the direction (up_s1) fell between
8.48 and 8.88 ns after the change at 14.2538 us, while the CCO's clock rose only between 8.88
and 9.18 ns: the flop switched before its clock edge. The same run at ff_hot read a spread of
48.8 steps. The runs shared the machine with other runs, so their CPU times compare only
roughly, and the CCO's edges, not the step limit, set most time points. The benches use 200 ps,
which kept the flop behind its clock at tt and every total within one count of the all-transistor
run. Relaxing reltol to 2e-3 at 500 ps cut the CPU time to 557 s but moved the search code to 37
and the CCO reading to +1.80%, and the capture read a code that no phase can give, so the
benches keep the default reltol.

Readout power read low on the kit's plain cell netlist
------------------------------------------------------
The benches took the sky130_fd_sc_hd cells from the kit's plain netlist, whose devices carry no
junction areas or perimeters and which has no wiring. In the cells as laid out, the counter's flops
and clock tree switch about twice that capacitance at 150 MHz, so the power pass read 0.499 mW
where the extracted cells give 0.613 mW, above the 0.6 mW limit (top bench at tt). The power pass
now runs each kit cell as its layout, extracted from the kit with Magic, capacitance only. Magic
first wrote every coupling of zero value, and those zero capacitors made ngspice about four times
slower, so couplings under 0.01 fF are left out.

Most of the extra power was the clock of the counter's flops. Bits 2 to 7 now take their clock from
a dlclkp_2 gate on the cclk leaf, enabled by the carry into bit 2, so while the count runs one way
they see one edge in four, and the readout draws 0.588 mW (top bench's power pass at tt on commit
403e91f, schematic with the kit cells extracted). The gate sits on the cclk leaf, not on the trunk
beside it, so that the synchroniser leaf and up_s1 keep their timing. The capture bench is that
sensitive: with the gate on the trunk its codes at tt and 150 MHz fell from 23 to 21, and lowering
its stand-in load on cclk from 26 to 19.4 fF moved its nearest change at ff_hot from 1.67 to 5.03
ps of a clock edge, past the 5 ps that its row allows, so that bench keeps 26 fF.

Captured totals that move with any change of the netlist
--------------------------------------------------------
The top bench's captured totals move with changes that touch nothing in the capture. A 0.01 fF
change of the 21 fF stand-in load on cclk, which the capture does not use, moved the figure at
ff_cold from 11.35 to 8.83 steps and at ff_hot from 6.72 to 9.46, and ss_hot's 17.91 became a code
that does not decode (top bench on commit 6c457fc, with and without that change). Any change of the
netlist moves ngspice's time points and, over the 16 us run, the ring's phase at each change of
direction, and the capture's misreads depend on where each change falls against the ring's edges.
With the counter's upper bits gated the figures are 7.78 (tt), 16.66 (ff_cold) and 7.44 steps
(ff_hot), with no decode at ss_cold and ss_hot (sign-off of commit 0a85d1d). The capture's rebuild
is the fix, and until then the row stands in the pending list.
