Phase readout datasheet
=======================

The readout digitises the phase lag of an electro-thermal filter (ETF) heated at
1.171875 MHz, 75 MHz divided by 64. The ETF's thermopile drives a gm stage, whose output current
is summed with the current of a 6-bit IDAC into the control node of a three-stage
current-starved ring oscillator (CCO). An 8-bit up/down counter of sky130_fd_sc_hd cells counts
the CCO's rising edges. Its direction follows a reference of phase Φ that is aligned to the drive
frame, so over one drive period the CCO's mean frequency cancels and the count changes by an
amount proportional to sin(φ − Φ), where φ is the lag of the CCO control current behind the
drive. The counter is both demodulator and integrator, so the readout needs no analog
demodulator or chopper. The counter latches its whole word in the CCO's own clock domain at
each strobe, and the sequencer reads the word. At each change of direction a phase capture
samples the CCO's phases in four banks a quarter ring stage apart and measures, in 24 steps a
cycle, the part of a CCO cycle that the counter counted the old way, and the sequencer registers
its code 6 clocks later.

Every figure below comes from schematic simulation in ngspice with the sky130A models, junction
areas on every device of the project's own circuits and 10 fF of estimated wire capacitance on
every net between blocks. The sky130_fd_sc_hd cells of the counter and the capture are their
layouts extracted from the kit in the power pass, and the kit's plain netlist, whose devices
carry no junction areas, in every other bench. No block is drawn yet. Each figure names the
bench and corner that made it. The top bench runs every analog block and the capture on
transistors, with the counter's clock path and first direction flop on transistors and the rest
of the counter as its cycle-true model in d_cosim, at a 200 ps step. At tt a second pass runs
everything on transistors, counter included, with a 200 ps step, and gives the readout power.
The search bench, which runs the mismatch samples, runs the counter as its cycle-true model with
a 300 ps step, which reads the CCO about 0.7% slow against a 5 ps step. The whole circuit on
transistors at a 100 ps step runs outside CI.

Operation
---------

A frame is one drive period of 64 clocks, so one clock is 5.625 degrees of phase. The heater is
driven high during clocks 32 to 63 of each frame. The reference for phase code k (0 to 16,
Φ = 5.625k degrees) is high from clock 16 + k to clock 47 + k, and the counter counts up while
it is high. Every reference is low during clocks 0 to 15, so each frame has exactly 32 up and 32
down clocks, and a change of Φ at the frame boundary leaves the balance intact. The strobe rises
at clock 4 of each counting frame.

The direction, enable, strobe and skip reach the counter through two-flop synchronisers clocked
by the CCO. The direction's delay is a fixed number of CCO edges, and the direction changes
alternate in sign, so the delay cancels over a frame and adds no phase lag. The counter counts
only between strobes. At each synchronised strobe it latches its whole word on the next falling
CCO edge and loads its count enable from the synchronised enable, so a count that starts at one
strobe and stops at another is exactly the edges between them, and the word latched at the
strobe that starts a count is zero. Each strobe lasts 3 clocks, more than a CCO period at
30 MHz, and the word is read at least 12 clocks after its strobe rises. Each change of level of
skip masks exactly one CCO edge.

A conversion runs these steps:

.. list-table::
   :header-rows: 1

   * - Step
     - Length
     - Heater
     - Counter
   * - Pre-settle
     - 1 frame
     - toggled at 37.5 MHz, same mean power
     - held in reset
   * - Search
     - 6 steps of 48 clocks
     - toggled
     - reset, counts up for 32 clocks between two strobes, saturates at 64, word read 13 clocks
       after the second strobe
   * - Settle
     - rest of the frame and 2 frames, or 1 frame after a stored code
     - drive
     - held in reset, half-LSB cell on
   * - Fixed phase (test)
     - 4 frames, then 1 held frame, repeated
     - drive
     - released while held, counts from the strobe at clock 4 of the first frame to the one at
       clock 4 of the held frame, read while held

Each search step sets one IDAC bit, MSB first, and counts CCO edges for 32 clocks. A count of 64
or more (bit 6 of the word) means the CCO runs above 150 MHz, and the bit is cleared again. A
search that ends at code 0 with bit 6 set, or at code 63 with bit 6 clear, raises trim_error. The heater keeps its
mean power during the search, so the IDAC also absorbs the ETF's DC output and the gm stage's
offset. After the search the half-LSB cell centres the remaining error.

A conversion started with trim_load high takes trim_code as its IDAC code, with the half-LSB
cell on, and skips the pre-settle frame and the search. It settles for one frame and then trims
no further, so you use it with a code that an earlier search at the same supply and temperature
returned.

The sequencer raises window from 2 clocks before to 8 clocks after each change of the reference
in the fixed-phase test, for the phase capture, which is not built yet. It holds skip low in the
search and the test. The coarse and fine conversions with frame-wise IDAC dither are not built
yet. In this release mode 0 runs the trim alone and mode 1 runs the fixed-phase test after the
trim.

Interfaces
----------

ola_readout, the analog core with the counter:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - thermopile, 0.9 V common mode; a positive inp − inn lowers the CCO current
   * - code5 to code0, half
     - input
     - IDAC code and half-LSB cell, high steers current into the CCO
   * - up, en, sat, skip, rst_n
     - input
     - counter direction, enable, saturation at 64, one masked edge for each change of level,
       asynchronous clear
   * - strobe
     - input
     - starts or stops the count and latches the word
   * - q0 to q7
     - output
     - counter state, two's complement
   * - w0 to w7
     - output
     - word latched at the last strobe, two's complement
   * - up_s1
     - output
     - the direction's first synchroniser flop, which the phase capture reads
   * - window
     - input
     - runs the capture's phase gates and toggles around each change of direction
   * - b0_p1 to b3_p5
     - output
     - ph1, ph3 and ph5 as each of the capture's four banks sampled them at the last change
   * - tr, tf
     - output
     - the rising-edge and falling-edge toggles as bank 0 sampled them
   * - parity
     - output
     - the falling-edge toggle just after the edge at which the counter took the change

ola_sequencer (rtl/ola_sequencer.sv), clocked at 75 MHz:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 75 MHz clock, asynchronous reset
   * - start, mode
     - input
     - start a conversion; 0 trims only, 1 adds the fixed-phase test
   * - phase_test[4:0]
     - input
     - phase code of the fixed-phase test, clipped to 16
   * - trim_load, trim_code[5:0]
     - input
     - with trim_load high at the start, load trim_code in place of the search
   * - word[7:0]
     - input
     - the counter's latched word
   * - fine[14:0]
     - input
     - the capture's outputs, registered 6 clocks after each change of direction
   * - drive
     - output
     - heater drive
   * - up, en, sat, skip, cnt_rst_n, strobe
     - output
     - counter controls
   * - window
     - output
     - high around each change of the reference, for the phase capture
   * - idac[5:0], half
     - output
     - IDAC code and half-LSB cell
   * - trim_error, busy
     - output
     - search ended at an end code; conversion running

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - Figures (schematic)
   * - ola_bias
     - beta multiplier, K = 4, nfet_01v8 units of 2/2 um, res_high_po of about 30 kOhm,
       pfet_01v8_lvt mirrors; a start-up whose kick turns off once the loop conducts
     - ib_gm 4.96 uA and ib_idac 2.97 uA at tt, 3.79/2.27 uA at ss_cold, 7.42/4.43 uA at
       ff_hot; 23.4 uW at tt; start within 0.91 us of the supply crossing 1.62 V; loop gain
       0.532 to 0.549 (startup and bias_loop benches, five corners, commit 910a57b)
   * - ola_gm
     - nfet_01v8_lvt pair, two units of 26/0.25 um a side, lvt cascodes on both drains,
       pfet_01v8_lvt mirror load, 16-unit tail of about 77 uA
     - gm 0.821 mS, 148 uW with its reference, 2.5% compression at 27 mV at tt; gm 0.67 (ss_hot)
       to 1.00 mS (ff_cold) over the corners, biased from ola_bias with ctrl held at the CCO's
       150 MHz level (gm bench, commit 910a57b); offset sigma 2.72 mV over 24 mismatch samples at
       tt (gm bench, run outside sign-off on commit 910a57b)
   * - ola_cco
     - pfet_01v8_lvt control diode of 2.4/0.42 um mirrored 1:2 into three current-starved
       stages of lvt inverters with 1 x 1 um MIM load capacitors; an lvt tap on every ring node,
       sharpened and split into true and complement phases (ph0 to ph5) through matched stages,
       and a two-inverter clock buffer behind the third tap
     - 150 MHz at 16.74 uA and 8.27 MHz/uA at tt, with the idle capture on ctrl and the taps;
       150 MHz at 15.67 uA (ss_cold) to 19.14 uA (ff_hot) over the corners (lag bench, schematic)
   * - ola_idac
     - 63 unit nfet_01v8 sources of 0.6/8 um in binary groups, a half-LSB cell of two units in
       series and 10 dummies, in a 9 by 9 array with the 4 reference units and 2 units that feed
       the fixed part; the fixed part sources 2 units into ctrl through a pfet_01v8 mirror; each
       group is steered between ctrl and a dump at vdd by an NMOS pair, sized with the group's
       current, with its own drivers
     - fixed part −1.47 uA (sourcing), LSB 0.743 uA, full scale 45.3 uA, half cell 0.36 uA at tt
       from ola_bias with ctrl held 0.65 V below vdd; LSB 0.567 uA at ss_cold and 1.11 uA at
       ff_hot; worst DNL 0.011 LSB (idac bench, tt, ss_cold and ff_hot, commit 910a57b)
   * - ola_counter
     - a clock gate that stops the counter while it is held in reset, eight dfrtp toggle flops
       with a two-level carry look-ahead, bits 2 to 7 clocked through a second gate enabled by
       the carry into bit 2, two-flop synchronisers on up, strobe and skip,
       saturation at 64, a count enable loaded from en at each synchronised strobe (the
       sequencer holds en steady around the strobe), eight dfxtp word flops on a gated
       falling-edge clock
     - counts 30 up and down and saturates at 64 at 400 MHz; clocked by the CCO swept from
       below 73 MHz to above 276 MHz, counts every edge, masks one edge for each of six changes
       of skip and latches a first word of 0, six coherent words and the final count, at every
       corner (counter bench, schematic)
   * - ola_capture
     - a pulse at each change of up, four banks of hand-made NMOS-switch latches on ph1, ph3 and
       ph5 closed a quarter ring stage apart by copies of the ring's stage (bank K carries K more
       MIM units), biased from a copy of ctrl that puts one small gate on ctrl; two toggles on
       the CCO's clock and a parity latch that holds one just after the counter's catching edge;
       phase gates and toggles run only while window is high; 275 transistors
     - 23 steps at 150 MHz and 19 at 240 MHz at tt with a DNL of 0.56 step at 150 MHz and no
       consistency error; the ss corners do not decode, and ff_cold and ff_hot have 9 and 15
       changes off by more than a step (capture bench, every corner, schematic)

The lag from the 20 kOhm source to the CCO control current, at each corner's search code with
the ETF's DC and with the capture's taps, gates and bias leg on the CCO, is 0.835 to 0.944
degrees over the corners, a spread of 0.109 degrees. The pair's drain-source voltage is at least
0.143 V, at ss_cold, and ctrl sits at least 0.523 V below vdd, at ff_hot. The IDAC covers, at
every corner, the codes needed from a 1 mV ETF with 4 sigma of gm offset one way to the 10 mV
test's DC with 4 sigma the other way: 7.25 (ff_hot) to 55.32 (ss_cold), within the 4 to 59 that
leave room for the conversion's dither. These figures come from the lag bench at every corner
(schematic), in the sign-off run of this commit's tree.

Whole circuit
-------------

The top bench runs the whole readout with the sequencer and the counter's model in d_cosim and
the bench ETF at 10 mV and 45 degrees: the search, the settle frames,
then four frames at 22.5 degrees, a held frame, four frames at 67.5 degrees and a held frame. It
reads the raw counter totals in the held frames, counts the CCO's edges in the waveform as the
synchronised direction and count enable gate them, resolves both totals to fractions of a CCO
cycle, and adds the captured fraction of each change to the raw totals.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search code
     - CCO from 150 MHz
     - Raw totals
     - Resolved totals
     - Captured totals
     - Analog power
   * - tt
     - 36
     - −0.13%
     - 55, −41
     - 53.77, −42.39
     - 53.67, −43.67
     - 0.419 mW
   * - ss_cold
     - 42
     - −2.90%
     - 49, −38
     - 47.97, −36.87
     - no decode
     - 0.283 mW
   * - ss_hot
     - 34
     - +0.98%
     - 39, −28
     - 41.37, −31.74
     - 40.83, −29.17
     - 0.362 mW
   * - ff_cold
     - 35
     - −0.82%
     - 62, −44
     - 60.66, −46.74
     - 60.50, −47.00
     - 0.551 mW
   * - ff_hot
     - 27
     - +2.03%
     - 48, −39
     - 47.90, −37.30
     - 48.00, −37.75
     - 0.733 mW

The analog power leaves out the counter, which runs as its model in this pass. The captured
totals miss the totals over the counted edges (54.35 and −42.77 at tt) by 6.7 (ff_hot) to 17.9
(ss_hot) capture steps where they decode, against the 8 that one step per change would allow.

At tt a second pass loads the searched code through trim_load and runs the first frame of the
test with every block on transistors, counter included, at a 200 ps step, with each kit cell as
its layout extracted from the kit. The readout draws 0.586 mW there (sign-off of commit 0a85d1d,
schematic with the kit cells extracted). The same test with every block on transistors at a 100
ps step (make whole, outside CI) gives the same search code, raw totals of 55 and −42 and
resolved totals within 0.91 count at tt, and at ss_hot a search code one lower, 33, because the
trial of code 34 counts within a count of the threshold.

With the CCO forced fast by 60 uA more on ctrl, the first search trial runs at 602 MHz, the
counter saturates at 64 in all six steps, and the search ends at code 0 with trim_error
(search_fast bench, tt, run outside CI on commit 910a57b with the 7-bit counter; it has not
been run with the 8-bit counter and the capture).

With a 1 mV ETF the search leaves the CCO within −3.28% (ss_hot) and +1.96% (ff_hot) of
150 MHz at the five corners, within −3.74% and +0.94% over 12 mismatch samples at tt, and within
−3.38% and +2.51% over 12 samples each at ss_cold and ff_hot (search bench, counter model). The
figures of this section come from the sign-off run of commit 0a443dd, and the all-transistor
figures from runs on the tree before commit f176219, whose all-transistor deck is the same.

Limitations
-----------

The capture does not yet give 24 even steps at every corner: its bank spacing follows the MIM
corner and the CCO's frequency, so the capture bench cannot decode at the ss corners and the ff corners misread a
sector at some phases. With four banks, N × K is 116 to 176 MHz/mV over the corners, against the
160 that the zoom error needs. At ff_cold and ff_hot the readout drew 0.647 and 0.846 mW on
transistors (sign-off of commit f192fe8), above the 0.6 mW that the specification sets at tt,
where it draws 0.586 mW with the kit cells extracted. The IDAC's unit current
follows the reference over the corners, so the LSB in CCO frequency is largest at ff_hot, and
that sets how large K can be made before the codes needed leave the range of 4 to 59.

Bench ETF
---------

The ETF is a bench model: a heater on the drive buffer, a five-section thermal RC ladder and a
thermopile of 20 kOhm (10 kOhm a leg) at 0.9 V common mode. The ladder's time constants follow
silicon's thermal diffusivity, D proportional to T^-1.8 (van Vroonhoven and Makinwa, "Thermal
diffusivity sensing: a new temperature sensing paradigm", CICC 2011). A lumped ladder does not
follow the diffusive T^0.9 phase law exactly, so its own law is quoted here, from the etf bench:
38.50 degrees at −10 C, 45.00 degrees at 27 C and 58.09 degrees at 125 C, within the 0 to
90 degrees that the readout covers (the diffusive law would give 40.0 and 58.0 degrees). Its DC
output is 1.13 times its fundamental's amplitude, and its third and fifth harmonics are 15.1%
and 5.8% of the fundamental. The whole-circuit benches hold the ladder at its 27 C setting at
every corner, so the ETF sits at 45 degrees there.

Changes from the published readout
----------------------------------

The design ports the 0.16 um readout of Quan, Sonmez, Sebastiano and Makinwa ("A 4600 um2
1.5 C (3 sigma) 0.9 kS/s Thermal-Diffusivity Temperature Sensor with VCO-Based Readout",
ISSCC 2015, paper 27.8).

.. list-table::
   :header-rows: 1

   * - Published
     - Here
     - Reason
   * - 0.16 um, analog at 1.35 V
     - SKY130, one 1.8 V supply
     - the microcontroller's supply
   * - CCO trimmed to 220 MHz
     - 150 MHz
     - the sky130_fd_sc_hd counter must keep up at ss, 1.62 V and 125 C with 10 mV of modulation
   * - ramp search of the IDAC
     - successive approximation, 6 steps of 32 clocks against 64, then a half-LSB cell
     - shorter, deterministic, and within 5% at the fast corners
   * - 6-bit counter
     - 7 bits, saturating in the search
     - 64 counts must be seen in the search, and a fast trial must not wrap
   * - near-minimum input pair
     - larger pair, cascoded
     - offset sets the IDAC range; the cascodes keep the Miller capacitance of the output side
       off the input, which set the lag
   * - plain CCO control
     - pfet_01v8_lvt control diode
     - a pfet_01v8 diode leaves no headroom for the gm stage at ss_cold
   * - fixed IDAC code during conversion
     - frame-wise dither of one LSB (not built yet)
     - breaks the tones of the counter's quantisation
   * - linear phase interpolation
     - exact arctangent (ola.decode)
     - removes 0.19 degrees of systematic error
