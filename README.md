# ola-phase-readout

Analog and mixed-signal IP in SKY130 at 1.8 V: the readout of a thermal-diffusivity temperature
sensor for a microcontroller's thermal monitor. It digitises the phase lag of an electro-thermal
filter (ETF) heated at 1.171875 MHz (75 MHz/64). A gm stage and a 6-bit IDAC steer a
current-controlled ring oscillator (CCO), and an 8-bit up/down counter of sky130_fd_sc_hd cells
counts the CCO's edges. The counter's direction follows a frame-aligned phase reference, so the
counter itself demodulates and chops the CCO's frequency, with no analog demodulator. At each
change of direction a phase capture measures, in 24 steps a cycle, the part of a CCO cycle that
the counter counted the old way. A SystemVerilog sequencer trims the CCO to 150 MHz by a
successive-approximation search of the IDAC code and runs the conversion.

```
 clk 75 MHz -> ola_sequencer - drive -> heater - ETF ladder - 20 kOhm --+     (ETF: bench model)
                 |  |  |  ^                                            v
                 |  |  |  | word           ola_bias -> ola_gm ---> ctrl ---> ola_cco -> ola_counter -> word latch
                 |  |  +--+----------------- ib ----> ola_idac --+(sum)     | ph  clk ^ up en sat rst  ^ strobe
                 |  +-----+------------- code[5:0] half --+                  v       |                |
                 |  |     +<------------ fine code ---------------------- ola_capture <- up, window       |
                 +--------+------------------------- up, en, sat, skip, rst, strobe, window -------------+
```

## Using the readout

You clock the sequencer at 75 MHz and hold rst_n low until the supply and the reference have
settled (the reference starts within 1 us of the supply reaching 1.62 V). A conversion starts on
the first clock at which start is high while busy is low. busy rises on the next clock and stays
high until the conversion ends, so you can hold start high or pulse it for one clock.

| Input | What you set |
|---|---|
| start | high for at least one clock while busy is low, to start |
| mode | 0 to trim the CCO and stop; 1 to trim and then run the fixed-phase test |
| phase_test[4:0] | the test's reference phase in steps of 5.625 degrees (0 to 16, larger codes read as 16) |
| trim_load, trim_code[5:0] | trim_load high at the start loads trim_code in place of the search |

| Output | Meaning |
|---|---|
| busy | a conversion runs |
| trim_error | the search ended at code 0 with the CCO still fast, or at code 63 with it still slow |
| w0 to w7 (ola_readout) | the counter's word, two's complement, latched at the strobe that ends each group of the test; read it in the held frame |

Every conversion first toggles the heater for one frame, then searches the IDAC code MSB first in
six steps of 48 clocks and settles for two frames with the half-LSB cell on. A conversion started
with trim_load high skips the pre-settle frame and the search, takes trim_code with the half-LSB
cell on and settles for one frame. Use it with a code that a search at the same supply and
temperature returned. With mode 0 busy
then falls. With mode 1 the test counts four frames against the reference of phase_test and holds
one frame, in which you read the counter. It then repeats with the phase_test that is set at the
end of the held frame, for as long as mode stays high. Lower mode during a test to end it after
its held frame. Change phase_test only while the counter is held, so that each group of four
frames sees one reference.

The coarse and fine conversions are not built yet, so the readout does not yet give a phase
word. The sequencer already opens the capture's window around each change of direction and
registers the capture's code 6 clocks after it, but nothing uses that code yet. doc/datasheet.rst describes the timing, the blocks and the bench ETF.

## Results

Every figure comes from schematic simulation (junction areas on the project's own devices and
estimated wire loads, no drawn layout yet) at the five corners of the specification: tt (1.8 V,
27 C), ss_cold (1.62 V, −10 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, −10 C) and ff_hot (1.98
V, 125 C). They come from one `signoff run` of the tree of commit 0a443dd, the run that CI
makes. The top bench runs every analog block and the capture on transistors, with the counter's
clock path and first direction flop on transistors and the rest of the counter as its cycle-true
model in d_cosim. At tt a second pass of the same bench runs everything on transistors, counter
included, for the power row, with each sky130_fd_sc_hd cell as its own layout extracted from the
kit (junction areas, perimeters and wiring capacitance, `make cells`). The search bench runs the
counter as its cycle-true model, and the counter bench runs the transistor counter from the CCO
at every corner.

| Row | Limit | Figure (worst corner) | Bench |
|---|---|---|---|
| phase_detect_signs | 0 wrong signs | 0 at every corner | top |
| phase_detect_difference | at least 6 counts | 67 (ss_hot) | top |
| function_typical | at least 6 counts | 96 (tt) | top |
| cco_trim | within 5% of 150 MHz | −2.90% (ss_cold) | top |
| cco_trim_mismatch | within 5%, 12 samples at tt | −3.74% to +0.94% | search |
| lag | at most 1.0 degree | 0.944 degrees (ss_hot) | lag |
| lag_least, lag_spread_deg | at least 0; spread at most 0.2 degrees | 0.835 degrees (ff_cold); spread 0.109 degrees | lag |
| startup | at most 10 us | 0.91 us (ff_cold) | startup |
| bias_loop_gain | at most 0.8 | 0.549 | bias_loop |
| power | at most 0.6 mW at tt | 0.586 mW (tt, second pass on transistors with the kit cells extracted, sign-off of commit 0a85d1d) | top |
| sequencer_reset | 0 unknown outputs | 0 | sequencer_reset |
| counter_exact (own row) | 0 counts | 0 at every corner, with the CCO swept from below 73 MHz to above 276 MHz | counter |
| counter_model_exact (own row) | 0 counts | 0 at every corner | top |
| counter_speed, counter_skip, counter_first_word, counter_word (own rows) | 0 counts each | 0 at every corner | counter |
| etf_phase_cold, etf_phase_hot, etf_amplitude (own rows) | 0 to 90 degrees; 1 mV within 1% | 38.5 and 58.1 degrees; 0.997 mV | etf |
| ctrl_headroom (own row) | at least 0.45 V | 0.523 V (ff_hot) | lag |
| idac_code_low, idac_code_high (own rows) | codes needed within 4 to 59 | 7.25 (ff_hot) to 55.32 (ss_cold) | lag |
| cco_trim_search (own row) | within 5% at every corner | −3.28% (ss_hot) | search |
| cco_trim_mismatch_corners (own row) | within 5%, 12 samples at ss_cold and ff_hot | −3.38% (ff_hot) to +2.51% (ff_hot) | search |
| capture_steps (own row) | 24 codes | 19 (tt, 240 MHz); no decode at ss_cold and ss_hot | capture |
| capture_dnl (own row) | at most 0.25 step | 0.56 step at tt, 1.88 at ff_hot; not monotonic at tt (240 MHz) and ff_cold | capture |
| capture_consistency (own row) | 0 changes | 0 at tt, 9 at ff_cold, 15 at ff_hot | capture |
| capture_near_edge (own row) | a change within 5 ps of an edge | 1.67 ps (ff_hot); not measured at ss_cold and ss_hot | capture |
| capture_steps_times_gain (own row) | at least 160 MHz/mV | 116 (ss_hot) to 176 (ff_cold) | lag |
| capture_totals (own row) | at most 8 steps | 6.72 (ff_hot) to 17.91 (ss_hot); not measured at ss_cold | top |
| zoom_error, model_agreement, noise | | not built: the model | |
| sequencer_failures, sequencer_checks, sequencer slack and route | | not built: the model bench and the flow | |

The sign-off ends in SIGNOFF OPEN: 25 of its 38 rows pass, and every row that does not stands in
signoff/pending with its figure. The capture's bank spacing follows the MIM corner and the CCO's
frequency, so the capture bench cannot decode at the ss corners, the top bench cannot at ss_cold,
and the ff corners read a sector off at some phases. Four banks give N × K below 160 except at
ff_cold. The tightest
margins of the rows that pass are the lag (0.056 degrees below 1.0 at ss_hot), the IDAC's codes
(3.25 codes above 4 at ff_hot, 3.68 below 59 at ss_cold) and ctrl_headroom (0.073 V at ff_hot).

The front end at each corner's search code with the ETF's DC, with the CCO's taps and the idle
capture on it (lag bench):

| Corner | Search code | CCO current for 150 MHz | CCO gain | K | 24 × K | ctrl below vdd | Lag |
|---|---|---|---|---|---|---|---|
| tt | 25 | 16.74 uA | 8.27 MHz/uA | 6.41 MHz/mV | 154 | 0.683 V | 0.876 degrees |
| ss_cold | 30 | 15.67 uA | 8.31 MHz/uA | 5.86 MHz/mV | 141 | 0.802 V | 0.895 degrees |
| ss_hot | 25 | 17.04 uA | 7.90 MHz/uA | 4.84 MHz/mV | 116 | 0.660 V | 0.944 degrees |
| ff_cold | 24 | 18.02 uA | 7.51 MHz/uA | 7.35 MHz/mV | 176 | 0.655 V | 0.835 degrees |
| ff_hot | 19 | 19.14 uA | 7.33 MHz/uA | 5.70 MHz/mV | 137 | 0.523 V | 0.859 degrees |

K is the gain from the ETF's amplitude to the CCO's frequency. The codes needed come from the gm
stage's offset sigma of 2.72 mV (gm bench, 24 mismatch samples at tt), taken 4 sigma either way.

The whole-circuit test (top bench) at each corner, 10 mV ETF at 45 degrees, after the search.
The raw totals are the counter's words. The resolved totals count the CCO's cycles between the
strobes, the captured totals add each change's captured fraction to the raw total, and the
totals over the counted edges are what the counter would hold if it turned at each change
itself, which the captured totals should meet. The analog power excludes the counter, which
runs as its model here. The readout power at tt, counter included and its kit cells extracted,
is 0.586 mW in the sign-off of commit 0a85d1d and 0.588 mW in a run of the top bench alone on
commit 403e91f, the same circuit. Magic writes each cell's couplings in a different order from
one extraction to the next, and that order moves the figure by about 2 uW.

| Corner | Search code | CCO from 150 MHz | Raw totals | Resolved | Captured | Over the counted edges | Analog power |
|---|---|---|---|---|---|---|---|
| tt | 36 | −0.13% | 55, −41 | 53.77, −42.39 | 53.67, −43.67 | 54.35, −42.77 | 0.419 mW |
| ss_cold | 42 | −2.90% | 49, −38 | 47.97, −36.87 | no decode | | 0.283 mW |
| ss_hot | 34 | +0.98% | 39, −28 | 41.37, −31.74 | 40.83, −29.17 | 41.61, −30.66 | 0.362 mW |
| ff_cold | 35 | −0.82% | 62, −44 | 60.66, −46.74 | 60.50, −47.00 | 61.45, −46.30 | 0.551 mW |
| ff_hot | 27 | +2.03% | 48, −39 | 47.90, −37.30 | 48.00, −37.75 | 48.38, −37.19 | 0.733 mW |

Every raw total equals the counter-clock edges counted in the waveform by the model's
synchronised direction and count enable. The 8-bit counter holds the test's largest total, 62
counts at ff_cold, with room to spare. At ss_hot one change fell 146 ps before a clock edge,
and the capture and the direction flop decided it on different edges, which sets that corner's
capture_totals figure.

### The whole circuit on transistors

`make whole` runs the same test with every block on transistors, counter included, at a 100 ps
step. Its figures, from runs on the working tree before commit f176219, whose all-transistor
deck is the same as 0a443dd's, stand beside the top bench's from the sign-off run of 0a443dd:

| Corner | Run | Search code | CCO from 150 MHz | Raw totals | Resolved | Captured | Over the counted edges | Power while counting | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | all transistors | 36 | +0.25% | 55, −42 | 54.68, −42.21 | 53.92, −42.25 | 54.64, −41.75 | 0.497 mW | 4190 s |
| tt | counter's model | 36 | −0.13% | 55, −41 | 53.77, −42.39 | 53.67, −43.67 | 54.35, −42.77 | 0.419 mW without the counter | 713 s, and 406 s for the power pass |
| ss_hot | all transistors | 33 | −2.88% | 44, −32 | 42.80, −32.68 | no decode | | 0.417 mW | 3990 s |
| ss_hot | counter's model | 34 | +0.98% | 39, −28 | 41.37, −31.74 | 40.83, −29.17 | 41.61, −30.66 | 0.362 mW without the counter | 642 s |

At tt the two agree to one count on the raw totals and within 0.91 count on the resolved ones.
The model's CCO reads 0.38% slower at the 200 ps step than the transistor run at 100 ps. At
ss_hot the search ends one code apart. From the CCO's frequency after the search, the trial of
code 34 expects about 63.5 counts in its 32 clocks, within a count of the threshold of 64,
so an edge more or less between its strobes decides the bit, and every later figure follows the
code: the CCO 3.9% faster, and the raw totals 5 and 4 counts apart.

## Running it

Run the whole-circuit bench at the typical corner:

    make top

Run the tests and the whole sign-off, as CI does:

    make check

`make sim-BENCH CORNER=ss_hot` runs any one bench at one corner. `.ci/run` installs what the
project needs, builds the sequencer from source and runs `make check`.

The search with the CCO forced fast (search_fast) runs outside CI, because it runs the counter
on transistors for the whole search and takes longer than any other bench at one corner:

    make search_fast CORNER=tt

The whole circuit with every block on transistors, counter included, also runs outside CI. It
feeds no row, and CI's top bench runs the same test with the counter's model:

    make whole CORNER=ss_hot

Both are configured in benches/outside.toml, beside the make targets that run them.

## Tools

The project needs these tools, which it does not contain:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 with d_cosim | every bench, with the sequencer in Icarus Verilog |
| Icarus Verilog 13 | the sequencer image for d_cosim, the RTL tests |
| Python 3 with numpy and pytest | the measurement package `ola` and its tests |
| sky130A under `$PDK_ROOT` | device models and sky130_fd_sc_hd cells |
| Magic | extracts the sky130_fd_sc_hd cells from the kit's layouts for the power pass |

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and ola_readout, which wires them |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the bench ETF, the whole-circuit bench and its scripts, the counter's model, and the configuration of the benches run outside CI |
| ola/ | raw-file reading, frequency and cycle-phase measurement, bitstream decoding |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the RTL testbench and the planted faults |
| doc/ | datasheet, design review record, design failures |

## Run times

CPU time of each bench a run, from the sign-off of commit 0a443dd made by `.ci/run` in a fresh
clone on this machine, eight runs at a time with one ngspice thread each, beside the sign-off of
commit f192fe8 before the counter's model came in. The sign-off runs only the benches that feed
a row. The gm, idac and cco benches feed none, and you run them with `make sim-BENCH`.

| Bench | Before (f192fe8) | Now (0a443dd) | Runs in CI |
|---|---|---|---|
| top | 3646 to 4239 s | 643 (ss_hot) to 877 s (ff_cold); 1120 s at tt with the power pass | 5 |
| search | about 117 s a sample | 81 to 119 s, 97 s on average | 41 (5 corners, 12 samples at each of tt, ss_cold and ff_hot) |
| lag | about 240 s | 176 to 264 s | 5 |
| capture | about 220 s | 118 to 228 s | 5 |
| counter | about 205 s | 120 to 178 s | 5 |
| etf | about 4 s | 3 to 4 s | 5 |
| startup, bias_loop | a few seconds each | about 1 s each | 5 each |
| sequencer_reset | about 1 s | under 1 s | 1 |
| All | 452 CPU-minutes, 72 minutes of wall time | 182 CPU-minutes (180 of user time), 24.4 minutes of wall time | |

The times a run are wall times from the run folders' files, and with eight runs on eight cores
they match the CPU times that the top bench prints for its own ngspice runs to a few seconds.
The machine's speed varies: `.ci/run` of commit 97a5d04, with the same figures, took 223
CPU-minutes and 29.8 minutes of wall time, with the top bench's tt run at 1405 s and the
slowest lag run at 290 s. The minutes limits are set at 2.5 times the slower of the two runs. The sign-off of commit 4a04db6 (`.ci/run` in a fresh clone, 241 CPU-minutes of user time, 33
minutes of wall time) was slower again, with the slowest lag run at 394 s and the slowest counter
run at 334 s, so those two limits are 17 and 14 minutes.
Outside CI, `make whole` took 4190 s at tt and 3990 s at ss_hot, and search_fast about 2070 s
at tt (commit 910a57b, 7-bit counter; not run since).

With the kit cells extracted and the counter's upper bits gated, the power pass took 662 s and
the mixed pass before it 897 s (the top bench run alone at tt on commit 403e91f, beside other runs
on the machine), so the top bench's tt run takes about 26 CPU-minutes and its minutes limit is 80.

The sign-off now fits CI's 30 minutes on eight cores but not the 120 CPU-minutes that it should
take, and the top bench's tt run takes 18.7 CPU-minutes against 15. Both stand in
signoff/pending. What was tried, each at tt:

| Attempt | Figure | Run |
|---|---|---|
| The counter's model in the top bench, behind its transistor clock path and first direction flop | a top run from 3646 to 4239 s down to 643 to 877 s, and 452 to 182 CPU-minutes in all | sign-off of 0a443dd |
| The mixed bench's step from 100 ps to 5 ns | 1223 s at 100 ps, 756 s at 200 ps, 881 s at 2 ns; from 500 ps the direction flop switched before its clock | design failures, section Mixed bench's step |
| reltol 2e-3 on the search and the top bench | search 135 to 91 s with its CCO reading moved from −0.23% to +0.40%; top 557 s at 500 ps with the search code moved to 37, the CCO reading to +1.80% and the capture not decoding | one run each |
| trtol 15 on the search | tt 135 to 98 s, but ff_hot's code moved from 19 to 18 and its CCO reading from +1.96% to −2.82% | one run each at tt, ss_cold and ff_hot |

The search runs (66 CPU-minutes) and the top runs (69) together stay above the budget, and every
row stays in CI. ngspice evaluates every transistor at every time point, so a bench's cost
follows its transistor count, and the CCO's edges set most time points. The benches run ngspice
with the KLU solver, device bypass and trtol 7, because ngspice lowers trtol to 1 when d_cosim
is in the circuit. The top bench steps the mixed pass at 200 ps and the power pass at 200 ps, and
`make whole` at 100 ps.
