# ola-phase-readout

Analog and mixed-signal IP in SKY130 at 1.8 V: the readout of a thermal-diffusivity temperature
sensor for a microcontroller's thermal monitor. It digitises the phase lag of an electro-thermal
filter (ETF) heated at 1.171875 MHz (75 MHz/64). A gm stage and a 6-bit IDAC steer a
current-controlled ring oscillator (CCO), and a 7-bit up/down counter of sky130_fd_sc_hd cells
counts the CCO's edges. The counter's direction follows a frame-aligned phase reference, so the
counter itself demodulates and chops the CCO's frequency, with no analog demodulator. A
SystemVerilog sequencer trims the CCO to 150 MHz by a successive-approximation search of the IDAC
code and runs the conversion.

```
 clk 75 MHz -> ola_sequencer - drive -> heater - ETF ladder - 20 kOhm --+     (ETF: bench model)
                 |  |  |  ^                                            v
                 |  |  |  | msb            ola_bias -> ola_gm ---> ctrl ---> ola_cco -> ola_counter -> MSB latch
                 |  |  +--+----------------- ib ----> ola_idac --+(sum)             clk ^ up en sat rst  ^ strobe
                 |  +-----+------------- code[5:0] half --+                             |                |
                 +--------+------------------------- up, en, sat, rst, strobe ----------+----------------+
```

## Results

Every figure comes from schematic simulation (junction areas and estimated wire loads, no
drawn layout yet) in the run of `.ci/run` on commit 346a053 in a fresh clone with an empty HOME,
held to two cores with taskset, whose `signoff run signoff/readout.toml` ended in SIGNOFF OPEN.
The whole circuit runs on transistors with the sequencer in d_cosim at every corner: tt (1.8 V,
27 C), ss_cold (1.62 V, −10 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, −10 C) and ff_hot
(1.98 V, 125 C). The search bench, which runs the twelve mismatch samples, runs the counter as
its cycle-true model in d_cosim; the top bench runs it on transistors.

| Row | Limit | Figure (worst corner) | Bench |
|---|---|---|---|
| phase_detect_signs | 0 wrong signs | 0 at every corner | top |
| phase_detect_difference | at least 6 counts | 54 (ff_hot) | top |
| function_typical | at least 6 counts | 97 (tt) | top |
| cco_trim | within 5% of 150 MHz | +2.88% (tt) | top |
| cco_trim_mismatch | within 5%, 12 samples | −2.62% to +0.14% (tt) | search |
| lag | at most 1.0 degree | 0.909 degrees (ss_hot) | lag |
| lag_least, lag_spread_deg | at least 0; spread at most 0.2 degrees | 0.777 degrees (ff_hot); spread 0.132 degrees | lag |
| startup | at most 10 us | 0.91 us (ff_cold) | startup |
| bias_loop_gain | at most 0.8 | 0.549 (ff_hot) | bias_loop |
| power | at most 0.6 mW at tt | 0.364 mW (tt) | top |
| sequencer_reset | 0 unknown outputs | 0 | sequencer_reset |
| counter_exact (own row) | 0 counts | 0 at every corner | top |
| counter_speed (own row) | 0 counts at 400 MHz | 0 at every corner | counter |
| etf_phase_cold, etf_phase_hot, etf_amplitude (own rows) | 0 to 90 degrees; 1 mV within 1% | 38.5 and 58.1 degrees; 0.997 mV (ss_cold) | etf |
| zoom_error, model_agreement, noise | | not built: the model | |
| sequencer_failures, sequencer_checks, sequencer slack and route | | not built: the model bench and the flow | |

The whole-circuit test (top bench) at each corner, 10 mV ETF at 45 degrees, after the search:

| Corner | Search code | CCO from 150 MHz | Total at 22.5 degrees | Total at 67.5 degrees | Difference | Power |
|---|---|---|---|---|---|---|
| tt | 29 | +2.88% | 55 | −42 | 97 | 0.364 mW |
| ss_cold | 39 | +1.73% | 51 | −39 | 90 | 0.252 mW |
| ss_hot | 25 | +1.05% | 39 | −33 | 72 | 0.319 mW |
| ff_cold | 26 | +0.76% | 57 | −47 | 104 | 0.464 mW |
| ff_hot | 2 | +0.81% | 30 | −24 | 54 | 0.605 mW |

Every raw counter total equals the CCO edges counted in the waveform by the synchronised
direction and enable. What is not built or not met stands in signoff/pending, which CI prints before the sign-off; the
sign-off therefore ends in SIGNOFF OPEN, not PASS.

## Running it

Run the whole-circuit bench at the typical corner:

    make top

Run the tests and the whole sign-off, as CI does:

    make check

`make sim-BENCH CORNER=ss_hot` runs any one bench at one corner. `.ci/run` installs what the
project needs, builds the sequencer from source and runs `make check`.

## Tools

The project needs these tools, which it does not contain:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 with d_cosim | every bench, with the sequencer in Icarus Verilog |
| Icarus Verilog 13 | the sequencer image for d_cosim, the RTL tests |
| Python 3 with numpy and pytest | the measurement package `ola` and its tests |
| sky130A under `$PDK_ROOT` | device models and sky130_fd_sc_hd cells |

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and ola_readout, which wires them |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the bench ETF, the whole-circuit bench and its scripts |
| ola/ | raw-file reading, frequency and cycle-phase measurement, bitstream decoding |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the RTL testbench and the planted faults |
| doc/ | datasheet, design review record, design failures |

## Run times

CPU time of each bench on this machine (one ngspice thread each), from the two-core run above
for top and search, and from `signoff sim` runs of the same commit at tt for the others:

| Bench | CPU time |
|---|---|
| top, tt | 1302 s |
| top, ss_hot | 1349 s |
| top, other corners | 1296 s (ss_cold) to 1541 s (ff_cold) |
| search, one mismatch sample | about 100 s |
| counter | about 58 s |
| lag | about 9 s |
| etf | about 5 s |
| startup, bias_loop | about 1.5 s each |
| sequencer_reset | about 1 s |

`.ci/run` took 71 minutes of wall time on two cores (4249 s, of which `signoff run` took
4180 s), above the 30 minutes aimed at. The five top runs set it. The benches run ngspice with
the KLU solver. The top bench keeps trtol at 7 with device bypass and a 100 ps step, because
ngspice lowers trtol to 1 when d_cosim is in the circuit and the counter's transistors then hold
the step near 30 ps.
