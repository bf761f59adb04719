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

| Output | Meaning |
|---|---|
| busy | a conversion runs |
| trim_error | the search ended at code 0 with the CCO still fast, or at code 63 with it still slow |
| q0 to q6 (ola_readout) | the counter, two's complement, to be read in the held frame of the test |

Every conversion first toggles the heater for one frame, then searches the IDAC code MSB first in
six steps of 40 clocks and settles for two frames with the half-LSB cell on. With mode 0 busy
then falls. With mode 1 the test counts four frames against the reference of phase_test and holds
one frame, in which you read the counter. It then repeats with the phase_test that is set at the
end of the held frame, for as long as mode stays high. Lower mode during a test to end it after
its held frame. Change phase_test only while the counter is held, so that each group of four
frames sees one reference.

The coarse and fine conversions are not built yet, so the readout does not yet give a phase
word. doc/datasheet.rst describes the timing, the blocks and the bench ETF.

## Results

Every figure comes from schematic simulation (junction areas and estimated wire loads, no
drawn layout yet) of commit 910a57b at the five corners of the specification: tt (1.8 V,
27 C), ss_cold (1.62 V, −10 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, −10 C) and ff_hot
(1.98 V, 125 C). They come from `signoff sim` runs of each bench at every corner. The search
bench runs the counter as its cycle-true model in d_cosim, and the top bench runs it on
transistors.

| Row | Limit | Figure (worst corner) | Bench |
|---|---|---|---|
| phase_detect_signs | 0 wrong signs | 0 at every corner | top |
| phase_detect_difference | at least 6 counts | 73 (ss_hot) | top |
| function_typical | at least 6 counts | 99 (tt) | top |
| cco_trim | within 5% of 150 MHz | +3.26% (ff_hot) | top |
| cco_trim_mismatch | within 5%, 12 samples at tt | −3.04% (sample 7) to +0.03% | search |
| lag | at most 1.0 degree | 0.937 degrees (ss_hot) | lag |
| lag_least, lag_spread_deg | at least 0; spread at most 0.2 degrees | 0.837 degrees (ff_cold); spread 0.100 degrees | lag |
| startup | at most 10 us | 0.91 us (ff_cold) | startup |
| bias_loop_gain | at most 0.8 | 0.549 (ff_hot) | bias_loop |
| power | at most 0.6 mW at tt | 0.365 mW (tt); 0.617 mW at ff_hot, where no limit applies | top |
| sequencer_reset | 0 unknown outputs | 0 | sequencer_reset |
| counter_exact (own row) | 0 counts | 0 at every corner | top |
| counter_speed (own row) | 0 counts at 400 MHz | 0 at every corner | counter |
| etf_phase_cold, etf_phase_hot, etf_amplitude (own rows) | 0 to 90 degrees; 1 mV within 1% | 38.5 and 58.1 degrees; 0.997 mV (ss_cold) | etf |
| ctrl_headroom (own row) | at least 0.45 V | 0.501 V (ff_hot) | lag |
| idac_code_low, idac_code_high (own rows) | codes needed within 4 to 59 | 5.57 (ff_hot) to 56.10 (ss_cold) | lag |
| cco_trim_search (own row) | within 5% at every corner | −2.57% (ff_hot) | search |
| cco_trim_mismatch_corners (own row) | within 5%, 12 samples at ss_cold and ff_hot | −2.52% (ss_cold, sample 7) to +0.96% | search |
| zoom_error, model_agreement, noise | | not built: the capture and the model | |
| sequencer_failures, sequencer_checks, sequencer slack and route | | not built: the model bench and the flow | |

The margin of each row is its figure against its limit. The tightest are lag (0.063 degrees
below 1.0 at ss_hot), the IDAC's codes (1.57 codes above 4 at ff_hot, 2.90 below 59 at ss_cold)
and ctrl_headroom (0.051 V at ff_hot).

The front end at each corner's search code with the ETF's DC (lag bench):

| Corner | Search code | CCO current for 150 MHz | CCO gain | K | ctrl below vdd | Lag |
|---|---|---|---|---|---|---|
| tt | 24 | 16.41 uA | 8.37 MHz/uA | 6.78 MHz/mV | 0.675 V | 0.874 degrees |
| ss_cold | 31 | 16.10 uA | 8.10 MHz/uA | 5.57 MHz/mV | 0.807 V | 0.890 degrees |
| ss_hot | 25 | 17.21 uA | 7.88 MHz/uA | 4.86 MHz/mV | 0.659 V | 0.937 degrees |
| ff_cold | 22 | 17.06 uA | 7.86 MHz/uA | 7.51 MHz/mV | 0.640 V | 0.837 degrees |
| ff_hot | 17 | 18.08 uA | 7.66 MHz/uA | 5.79 MHz/mV | 0.501 V | 0.857 degrees |

K is the gain from the ETF's amplitude to the CCO's frequency, without the capture's taps. The
codes needed come from the gm stage's offset sigma of 2.72 mV (gm bench, 24 mismatch samples at
tt), taken 4 sigma either way.

The whole-circuit test (top bench) at each corner, 10 mV ETF at 45 degrees, after the search:

| Corner | Search code | CCO from 150 MHz | Totals at 22.5 and 67.5 degrees | Resolved totals | Power |
|---|---|---|---|---|---|
| tt | 35 | −1.22% | 57, −42 | 55.14, −42.70 | 0.365 mW |
| ss_cold | 43 | −0.83% | 46, −37 | 46.82, −36.06 | 0.254 mW |
| ss_hot | 34 | +0.53% | 40, −33 | 42.04, −31.75 | 0.324 mW |
| ff_cold | 34 | +0.84% | 60, −48 | 61.81, −49.14 | 0.472 mW |
| ff_hot | 26 | +3.26% | 52, −39 | 49.05, −38.27 | 0.617 mW |

At ff_cold the total at 22.5 degrees reaches 60 of the 7-bit counter's 63 counts. The 8-bit
counter that comes with the phase capture doubles that range.

Every raw counter total equals the CCO edges counted in the waveform by the synchronised
direction and enable. What is not built or not met stands in signoff/pending, which CI prints
before the sign-off, so the sign-off ends in SIGNOFF OPEN, not PASS.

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
| signoff/ | the sign-off configuration, the locked limits, the pending list and the configuration of the benches run outside CI |
| tests/ | unit tests, the RTL testbench and the planted faults |
| doc/ | datasheet, design review record, design failures |

## Run times

CPU time of each bench at one corner on this machine (one ngspice thread a run), from the
`signoff sim` runs of commit 910a57b that gave the figures above. The sign-off runs only the
benches that feed a row. The gm, idac and cco benches feed none, and you run them with
`make sim-BENCH`.

| Bench | CPU time a run | Runs in CI |
|---|---|---|
| top | about 1300 s (21.8 min of wall time per corner with five corners in parallel) | 5 |
| search | about 78 s a sample | 41 (5 corners, 12 samples at each of tt, ss_cold and ff_hot) |
| lag | about 65 s | 5 |
| counter | about 58 s | 5 |
| etf | about 7 s | 5 |
| startup, bias_loop | a few seconds each | 5 each |
| sequencer_reset | about 1 s | 1 |
| idac | about 180 s | none |
| cco | about 90 s | none |
| gm | about 42 s | none |
| search_fast | about 2070 s at tt | none |

The benches in CI add up to about 173 CPU-minutes from these figures. `.ci/run` on commit
d1ae51b, in a fresh clone with an empty HOME on eight cores shared with other simulations, took
36 minutes of wall time and 195 CPU-minutes, its five top runs 1420 to 1601 s of CPU each, and
ended in SIGNOFF OPEN. The top bench sets CI's wall time. The
benches run ngspice with the KLU solver. The top bench keeps trtol at 7 with device bypass and a
100 ps step, because ngspice lowers trtol to 1 when d_cosim is in the circuit and the counter's
transistors then hold the step near 30 ps.
