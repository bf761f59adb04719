Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it. A second review of the plan followed. Each finding is kept here with its
failing case, its severity, the fix and the test or run that covers it. Where that test or run
does not exist yet, the row says so and the item stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Square drive and square reference pass the ETF's odd harmonics. At 45 degrees the
       count's zero sits near 46.8 degrees, and a sinusoid-fed model misses the transistors'
       4-frame difference by about 8 counts.
     - blocker
     - The zoom sweep feeds the model a sinusoidal control current; the agreement test feeds it
       the bench ETF's waveform; the bench ETF's interpolation error is its own datasheet curve.
     - Model bench and model agreement in the top bench: not built yet.
   * - R2
     - One small-signal gm cannot match the pair at 17 mV of ETF DC plus 10 mV of AC (3.5 to 6.5%
       compression, 3 to 5 counts).
     - major
     - The model takes the pair's output current against input over plus or minus 40 mV at each
       corner, with the ETF's DC applied.
     - The gm bench prints the large-signal curve and the compression at 27 mV; the model that
       uses it is not built yet.
   * - R3
     - By the diffusivity law the ETF sits near 58 degrees at 125 C (65 with a five-section
       ladder), and the 22.5-degree total wraps the counter.
     - major
     - The top bench holds the ladder at 45 degrees at every corner; the etf bench measures the
       ladder's own law.
     - Top bench at every corner (the ETF at its 300.15 K setting); etf bench.
   * - R4
     - The MSB latched on the edge where the 90-degree reference ends gives a 4-count hysteresis.
     - minor
     - The MSB is latched at clock 4 of the frame, when every reference is low.
     - The sequencer strobes at clock 4; the sweep to 85 degrees on the model is not built yet.
   * - R5
     - Two budget lines did not add up (gm times CCO gain, and the noise estimate without the
       2/pi of square demodulation).
     - minor
     - gm 0.8 to 1 mS at 8 MHz/uA; noise restated.
     - The gm and cco benches print the gm and CCO gain; noise row not built yet.
   * - L1
     - Edge-counted totals carry 2.4 counts rms of quantisation, so model and transistors agree
       within 2 counts at all corners by chance only.
     - blocker
     - Both sides resolve their totals to fractions of a CCO cycle; the raw totals still judge
       phase detection.
     - The top bench prints both totals resolved from the CCO waveform; unit tests of the
       resolved total in ola. The model side is not built yet.
   * - L2
     - The IDAC step is 3.2 to 4.4% of the CCO current at ff_hot, so the search ends 5 to 6.5%
       low, and at the 10 mV test the needed code can fall below 0.
     - major
     - Half-LSB cell after the search; IDAC range and LSB budgeted per corner with the
       reference spread; the thermopile wired so its DC lowers the CCO current.
     - Top bench (cco_trim) at every corner; search bench at every corner (cco_trim_search) and
       over 12 mismatch samples at tt (cco_trim_mismatch), ss_cold and ff_hot
       (cco_trim_mismatch_corners); lag bench, which holds the codes needed from 4 sigma of offset
       and the 10 mV test's DC within 4 to 59 (idac_code_low, idac_code_high) and ctrl at least
       0.45 V below vdd (ctrl_headroom) at every corner.
   * - L3
     - A search trial above 300 MHz wraps the counter and reads as slow; nothing flags a search
       that ends at code 0 or 63.
     - major
     - The counter saturates at 64 while sat is high; trim_error flags the end codes.
     - Sequencer RTL test with a fast and a slow CCO; counter bench at 400 MHz with saturation;
       search_fast bench at tt (run outside CI with make search_fast), where 60 uA more on ctrl runs the first trial at
       670 MHz: every step reads 64, the search ends at code 0 and raises trim_error.
   * - L4
     - A pfet_01v8 diode at ctrl leaves ctrl near 0.3 V at ss_cold, below the pair's common
       source.
     - major
     - pfet_01v8_lvt for the CCO's input diode, its mirrors and the gm stage's load.
     - The lag bench prints the pair's drain-source voltage at every corner.
   * - L5
     - A counter reset released while it counts can split the counter.
     - minor
     - The synchronisers are cleared with the counter, and the counter is released while en is
       low, with a held frame between groups.
     - Sequencer RTL test (en low at every release); top bench.
   * - B1
     - The edge counter's lost fractional cycles set the zoom error: about 1 degree at 1 mV with
       dither, 0.06 degrees with the phase known to 1/16 cycle.
     - blocker
     - Frame-wise IDAC dither; the zoom_error row stays at 1 mV and pending until three recorded
       attempts settle it; a sub-cycle capture of the CCO phase follows.
     - Model bench: not built yet.
   * - B2
     - The search misses 5% at the fast corners.
     - major
     - As L2.
     - As L2.
   * - B3
     - The IDAC range did not cover its own contributors.
     - major
     - As L2.
     - As L2; the idac bench prints the fixed part, LSB and full scale at every corner.
   * - B4
     - CI exceeded 30 minutes by the plan's own figures.
     - major
     - Search steps of 40 clocks, a one-frame mismatch measurement, a shorter top run; the rate
       of ngspice measured. The first CI run on two cores still timed out, so the benches now
       run with trtol 7, KLU, device bypass and a 300 ps step, and the search bench runs the
       counter as its cycle-true model.
     - CPU time of each bench and the CI wall time, recorded in the README.
   * - B5
     - The noise estimate was low by 1.64.
     - minor
     - Noise restated as 0.047 to 0.054 degrees; the row needs at most 22 nV/rtHz.
     - Noise row (stretch): not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With 1 mV at 8 MHz/mV, rounding at the two reference edges of each frame leaves about
       0.35 degrees rms after 1024 dithered frames, against the 0.1-degree limit; 1/16-cycle
       capture reaches 0.06 degrees, so the row is not out of reach, and adding the capture later
       changes the CCO's load, the counter and the power budget.
     - blocker
     - Still open. The capture is not in the first circuit. Its load on the CCO and its power are
       to be budgeted before the core is drawn.
     - Pending list (zoom error and the capture).
   * - S2
     - At 70 degrees a diffusive ETF's harmonics move the decoded phase about 2 degrees from the
       control current's phase, and the two neighbouring fine windows differ by 0.2 degrees.
     - major
     - Not built yet. The model sweep with the ETF waveform, forcing both neighbouring windows,
       is to be held to 0.1 degrees, and the decoder is to carry the ETF's harmonics.
     - Pending list (model).
   * - S3
     - A counter that loses half its count at ss_hot still passes the sign and difference rows,
       and the agreement test compares totals rebuilt from the CCO waveform.
     - major
     - Fixed. The top bench counts the CCO edges in the waveform, signed by the synchronised
       direction and gated by the synchronised enable, and each raw total must equal them.
     - Own row counter_exact in the top bench at every corner.
   * - S4
     - A slow, hot part with a gm offset that needs code 5 runs its first trial at code 32, near
       300 MHz, above the counter's 250 MHz budget.
     - major
     - Fixed. The counter has a two-level carry look-ahead, and its bench runs it at 400 MHz,
       up and down and saturating, at every corner.
     - Own row counter_speed at every corner.

Reviews of the phase capture and the word decision
--------------------------------------------------

These cases were found in the plan of the phase capture and of the conversion's decision. The
8-bit counter with skip and its word latch is built, and its bench covers its part of C2, C6 and
C8. The capture is built and in the whole circuit, but its steps do not yet meet their DNL at
every corner, and its rows stand in signoff/pending with their figures. The loop and the model
are not built yet, and what they cover is listed in signoff/pending under the conversion and
the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - N = 18 needs K of 6.7 MHz/mV, which wraps the 7-bit counter on the 10 mV test, and the
       counting error and the loop's own error add at the worst point.
     - blocker
     - An 8-bit counter, and N times the least K over the corners at least 160 MHz/mV, with K
       taken with the taps loaded and the DNL within a quarter step.
     - The lag bench prints K with the taps and the idle capture on the CCO, and N times K, at
       every corner (own row capture_steps_times_gain: 116 at ss_hot to 176 at ff_cold, so not
       met). The capture bench holds the DNL (own row capture_dnl, not met). The 8-bit counter is
       in the top bench. Model: to come.
   * - C2
     - A one-clock skip pulse masks two edges.
     - blocker
     - Skip is a toggle, one masked edge for each change, changes at least 2 clocks apart.
     - Counter bench at every corner: six changes of skip mask six edges (own row counter_skip).
       The sequencer holds skip low in the search and the test, which its RTL test checks.
       Sequencer bench: to come.
   * - C3
     - Skip in the wrong window runs away or adds two counts.
     - blocker
     - A high counter is corrected only in an up window and a low one only in a down window, from
       2 clocks after a change to 2 clocks before the next.
     - Sequencer bench: to come.
   * - C4
     - Phases copied on the synchroniser's own edge always read as not seen near that edge.
     - major
     - Banks clocked by the direction change and by replica-delayed copies, with the cycle's
       parity from two toggle flops.
     - Capture bench at every corner at 150 and 240 MHz, with a change within 5 ps of a
       counter-clock edge: consistency (own row capture_consistency) and steps (capture_steps,
       capture_dnl). The top bench holds the captured totals against the waveform (own row
       capture_totals). Where these are not met, they stand in signoff/pending.
   * - C5
     - The capture adds devices to a CI that is already near its budget.
     - major
     - The capture's flops idle between changes, its buffers run only while window is high, and
       the search deck leaves the capture out. The rate is measured on a 2 us run before N is
       chosen.
     - The README's CPU time per bench and the sign-off's wall time. The whole circuit's cost
       follows its transistor count, idle or not, and the sign-off now takes about twice the
       200 CPU-minutes that the project allows, which stands in signoff/pending.
   * - C6
     - A decision on the counter's sign alone carries the capture's remainder into the result.
     - blocker
     - The whole word is latched in the CCO domain at the strobe, and the decision takes the
       word less the sum.
     - Counter bench at every corner: six words latched while the counter runs at 240 MHz equal
       the counter and the edges since the start (own row counter_word). Sequencer bench and
       model: to come.
   * - C7
     - A conversion that starts away from a decision instant carries a start-up transient.
     - major
     - Each conversion starts with the counter and the sum cleared, and counts from the strobe of
       its first frame to the strobe after its last.
     - Sequencer bench, model: to come.
   * - C8
     - With separate synchronisers on the enable and the strobe, the first latched word reads −1.
     - major
     - The conversion's count enable comes from the strobe's own synchroniser.
     - Counter bench at every corner: the word latched at the strobe that starts a count after a
       reset is 0 (own row counter_first_word). Sequencer bench and model: to come.
   * - C9
     - The sizing figures used a dither that the plan did not have.
     - major
     - A nine-level dither, −2 to +2 LSB in half-LSB steps, and figures quoted as a spread over
       seed sets.
     - Model bench over several seed sets: to come.
   * - C10
     - The loop's sign was written nowhere, and the thermopile's wiring reverses it.
     - blocker
     - The sign chain written once, the sweep's control current given the ETF path's sign, and a
       model run on the bench ETF's waveform at 45 degrees that must converge.
     - Model bench (ETF-waveform sweep), sequencer bench: to come.

Fifth review: the sign-off's cost
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - The sign-off took 452 CPU-minutes, because the whole-circuit bench ran the counter's
       1057 transistors at every time point at every corner, and CI may run on two cores of a
       machine half as fast.
     - blocker for landing
     - The whole-circuit bench runs the counter as its cycle-true model behind its transistor
       clock path and first direction flop, with every analog block and the capture on
       transistors. A second pass at tt runs every block on transistors from the searched code
       for the power row. The counter bench clocks the transistor counter from the real CCO at
       every corner, and the all-transistor whole circuit is a make target with recorded figures.
     - The guide's CPU time per bench and the sign-off's wall time (section Run times); own row
       counter_model_exact on the mixed bench; counter_exact on the counter bench. The sign-off
       still takes 182 CPU-minutes against 120, which stays on the pending list.

Later finding: power on the kit's layouts
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The power pass read 0.499 mW on the kit's plain netlist; extracted, the readout drew
       0.613 mW at tt.
     - major
     - Extracted kit cells in the power pass; counter bits 2 to 7 on a carry-enabled clock gate.
     - Power row at tt.
