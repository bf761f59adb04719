Counter at 400 and 240 MHz with strobes and skips

* Set the schedule
* The 240 MHz part takes its words on a 75 MHz grid whose phase walks by 0.2 clock periods a
* strobe, so the synchroniser sees every phase, one of them within 40 ps of an edge.
.param per1=2.5n
.param per2={1/240meg}
.param pseq={1/75meg}
.param t2=480n
.param tstart={t2 + 4.5*per2}
.param edges=137
.param tstop={tstart + edges*per2}
.param tseq={t2 + 1.7n}
.param tword={tseq + 3*pseq}
.param tskip={tseq + 27*pseq}
.param toggles=6
.csparam per2={per2}
.csparam t2={t2}
.csparam tword={tword}
.csparam pword={4*pseq}
.csparam edges={edges}
.csparam toggles={toggles}

* Ramp the supply and step the controls
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd} 240n {vdd} 240.1n 0 245n 0 245.1n {vdd}
+ 470n {vdd} 470.1n 0 475n 0 475.1n {vdd})
Ven en_src 0 pwl(0 0 6.25n 0 6.35n {vdd} 126.25n {vdd} 126.35n 0 146.25n 0 146.35n {vdd}
+ 196.25n {vdd} 196.35n 0 246.25n 0 246.35n {vdd} 426.25n {vdd} 426.35n 0 470n 0 470.1n {vdd}
+ 1050n {vdd} 1050.1n 0)
Vup up_src 0 pwl(0 {vdd} 146.25n {vdd} 146.35n 0 238n 0 238.1n {vdd})
Vsat sat_src 0 pwl(0 0 238n 0 238.1n {vdd} 470n {vdd} 470.1n 0)

* Strobe at mid-cycle to start and stop each count
Vstb1 strobe_a 0 pwl(0 0 11.25n 0 11.35n {vdd} 21.25n {vdd} 21.35n 0
+ 136.25n 0 136.35n {vdd} 146.25n {vdd} 146.35n 0 156.25n 0 156.35n {vdd} 166.25n {vdd} 166.35n 0
+ 206.25n 0 206.35n {vdd} 216.25n {vdd} 216.35n 0 256.25n 0 256.35n {vdd} 266.25n {vdd} 266.35n 0
+ 436.25n 0 436.35n {vdd} 446.25n {vdd} 446.35n 0)
Vstb2 strobe_b strobe_a pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tstart+10n} {vdd} {tstart+10.1n} 0
+ {tstop} 0 {tstop+100p} {vdd} {tstop+10n} {vdd} {tstop+10.1n} 0)

* Take six words and toggle skip six times on the sequencer's grid
Vstb3 strobe_src strobe_b pulse(0 {vdd} {tword} 100p 100p {2*pseq} {4*pseq} 6)
Vskip skip_src 0 pulse(0 {vdd} {tskip} 100p 100p {3*pseq} {6*pseq} {toggles/2})

* Clock at 400 MHz, then at 240 MHz
* The 400 MHz clock is above the fastest search trial, to show margin on the carry and
* saturation paths. It stops before the second reset.
Vclk1 clk_a 0 pulse(0 {vdd} 5n 60p 60p 1.19n {per1} 186)
Vclk2 clk_src clk_a pulse(0 {vdd} {t2} 60p 60p {per2/2-60p} {per2})
Rclk clk_src clk_in 50
Xclkb clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* Buffer the controls
Xb1 rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xb2 en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xb3 up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xb4 sat_src 0 0 vdd vdd sat sky130_fd_sc_hd__buf_2
Xb5 strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xb6 skip_src 0 0 vdd vdd skip sky130_fd_sc_hd__buf_2

* Bypass quiet devices, as the whole-circuit benches do
.option bypass=1

* Load the counter's read-out ports
Xdut vdd 0 clk up en sat skip rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7 w0 w1 w2 w3 w4 w5 w6 w7 up_s1
+ ola_counter
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f
Cw0 w0 0 10f
Cw1 w1 0 10f
Cw2 w2 0 10f
Cw3 w3 0 10f
Cw4 w4 0 10f
Cw5 w5 0 10f
Cw6 w6 0 10f
Cw7 w7 0 10f
Cup up_s1 0 10f

.control
set num_threads=1
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
echo "counter bench: transient to 1110 ns"
tran 100p 1110n

* Decode the count and the word, unsigned
meas tran vddf find v(vdd) at=1100n
let vth = vddf/2
set threshold = "$&vth"
let count = (v(q0) gt vth) + 2*(v(q1) gt vth) + 4*(v(q2) gt vth) + 8*(v(q3) gt vth) + 16*(v(q4) gt vth) + 32*(v(q5) gt vth) + 64*(v(q6) gt vth) + 128*(v(q7) gt vth)
let word = (v(w0) gt vth) + 2*(v(w1) gt vth) + 4*(v(w2) gt vth) + 8*(v(w3) gt vth) + 16*(v(w4) gt vth) + 32*(v(w5) gt vth) + 64*(v(w6) gt vth) + 128*(v(w7) gt vth)

* Compare the up/down and saturated counts with 30 and 64
meas tran updown find count at=230n
meas tran saturated find count at=466n
let errors = abs(updown - 30) + abs(saturated - 64)
echo "updown_count = $&updown"
echo "saturated_count = $&saturated"
echo "count_error = $&errors"

* Check that the stopping strobes latch the final count
meas tran updown_word find word at=230n
meas tran saturated_word find word at=466n
meas tran final_count find count at=1100n
meas tran final_word find word at=1100n
let stop_errors = abs(updown_word - updown) + abs(saturated_word - saturated) + abs(final_word - final_count)
echo "stop_word_error = $&stop_errors"

* Check that each skip toggle masks one edge
* The start and stop strobes sit at mid-cycle, so the count runs for exactly edges clocks.
let expected = edges - toggles
let expected = expected - 256*floor(expected/256)
let skip_errors = abs(final_count - expected)
echo "skip_count = $&final_count"
echo "skip_error = $&skip_errors"

* Resample the waveforms on the time step to read them by index
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
let step = time[1] - time[0]
let vth = $threshold
let count = (v(q0) gt vth) + 2*(v(q1) gt vth) + 4*(v(q2) gt vth) + 8*(v(q3) gt vth) + 16*(v(q4) gt vth) + 32*(v(q5) gt vth) + 64*(v(q6) gt vth) + 128*(v(q7) gt vth)
let word = (v(w0) gt vth) + 2*(v(w1) gt vth) + 4*(v(w2) gt vth) + 8*(v(w3) gt vth) + 16*(v(w4) gt vth) + 32*(v(w5) gt vth) + 64*(v(w6) gt vth) + 128*(v(w7) gt vth)

* Find the falling edge at which each word is taken
* A word changes at one of the three falling edges from two to five clock periods after its
* strobe, depending on the edge that the synchroniser catches. Sample the word half a period
* after each candidate, and the count just after the edge that changed the word.
let strobes = 7
let taken = vector(strobes)
let latched = vector(strobes)
let counted = vector(strobes)
let j = 0
while j < strobes
  if j = 0
    let strobe_time = t2 + 4.5*per2
    let read_time = strobe_time + 20n
  else
    let strobe_time = tword + (j - 1)*pword
    let read_time = strobe_time + 40n
  end
  let before = word[floor(strobe_time/step + 0.5)]
  let first = ceil((strobe_time + 2*per2 - t2 - per2/2)/per2)
  let taken[j] = 0
  let c = 0
  while c < 3
    let fall = t2 + per2/2 + (first + c)*per2
    let after = word[floor((fall + per2/2)/step + 0.5)]
    if taken[j] = 0
      if after <> before
        let taken[j] = fall
      end
    end
    let c = c + 1
  end
  let latched[j] = word[floor(read_time/step + 0.5)]
  let counted[j] = count[floor((taken[j] + 0.5n)/step + 0.5)]
  let j = j + 1
end

* Compare each word with the clock edges since the start and with the count
let first_word = latched[0]
echo "first_word = $&first_word"
let word_errors = 0
let missing = 0
let j = 0
while j < strobes
  if taken[j] = 0
    let missing = missing + 1
  else
    let clocks = floor((taken[j] - taken[0])/per2 + 0.5)
    let word_errors = word_errors + abs(latched[j] - clocks) + abs(latched[j] - counted[j])
  end
  let j = j + 1
end
let word_errors = word_errors + 256*missing
echo "word_error = $&word_errors"
.endc
.end
