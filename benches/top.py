"""Whole readout on transistors."""

import collections
import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ola import bench, capture, cosim, kit, measure, whole  # noqa: E402

ETF_AMP = "10m"
PHASE_CODES = (4, 12)
EXPECTED_SIGNS = (1, -1)
SWITCH_TIME = 10.0e-6
STOP_TIME = 16.5e-6
BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__dlclkp_1",
               "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_1")

# Take the power over the first frame of the test on transistors, which starts from a stored code
# The kit cells of that pass are their own layouts, extracted with their junctions and wiring.
POWER_CORNER = "tt"
POWER_FRAMES = 1
POWER_STOP = 3.35e-6
EXTRACTED_CELLS = ROOT / "build/kit_cells"

# Read the capture when the sequencer registers it, 6 clocks after each change
FINE_READ = 6 * bench.CLOCK_PERIOD

# Step the counter's model at the largest step that keeps the search code and totals, and the
# transistor counter at steps that keep its flops resolved at each CCO edge
# At 500 ps and above, the transistor direction flop at tt switched before its clock edge.
MIXED_STEP = "200p"
POWER_STEP = "200p"
WHOLE_STEP = "100p"

# Take d_cosim inputs up to 100 ps late, the model's output delay
# The model samples the counter clock's leaf and the first direction flop half a cycle apart, and
# the sequencer reads words and capture codes clocks after they settle, so a late input that stays
# under a tenth of the fastest half cycle moves no count.
COSIM_LATE_LIMIT = 100e-12

Probes = collections.namedtuple("Probes", "clock enable direction")
MIXED = Probes("v(cclk)", "v(ce)", "v(up_s)")
TRANSISTOR = Probes("v(xro.xcounter.cclk)", "v(xro.xcounter.ce)", "v(xro.xcounter.up_s)")

COMMON_SAVED = [
    "v(vdda)", "i(vdda)", "v(xro.clk)", "v(up)", "v(en)", "v(strobe)", "v(half)", "v(trim_error)",
    "v(idac5)", "v(idac4)", "v(idac3)", "v(idac2)", "v(idac1)", "v(idac0)",
    *(f"v(w{bit})" for bit in range(bench.COUNTER_BITS)), "v(xro.ctrl)", "v(up_s1)", "v(window)",
    *(f"v({name})" for name in capture.OUTPUTS),
]


def phase_source(bit, first, second, vdd):
    level = [vdd if (code >> bit) & 1 else 0.0 for code in (first, second)]
    return (f"Vpt{bit} pt{bit} 0 pwl(0 0 1u {level[0]} {SWITCH_TIME:.9g} {level[0]} "
            f"{SWITCH_TIME + 1e-9:.9g} {level[1]})")


def trim_sources(vdd, code):
    """Sources of the stored-code inputs: no code to load, or one code loaded at the start."""
    load = 0.0 if code is None else vdd
    lines = [f"Vtl tl 0 pwl(0 0 1u {load})"]
    for bit in range(bench.CODE_BITS - 1, -1, -1):
        level = vdd if code is not None and (code >> bit) & 1 else 0.0
        lines.append(f"Vtc{bit} tc{bit} 0 pwl(0 0 1u {level})")
    return lines


def extracted_netlists(folder, netlist):
    """Copies of the cell netlist and the bench's kit cells with every kit cell's extracted layout."""
    paths = []
    for source, target in ((netlist, "power_cells.spice"), (folder / "bench_cells.spice", "power_bench_cells.spice")):
        (folder / target).write_text(kit.with_extracted_cells(pathlib.Path(source).read_text(), EXTRACTED_CELLS))
        paths.append(folder / target)
    return paths


def write_deck(folder, name, header, netlist, vdd, mixed, stop, step, code=None, extracted=False):
    # Include the readout and its sequencer, with the counter as its model or on transistors
    if mixed:
        parts = [
            f'.model ola_whole_model d_cosim simulation="ivlng" '
            f'sim_args=["{ROOT / "build/ola_whole_cosim.vvp"}"] delay=100p',
            f".include {ROOT / 'benches/readout_mixed.spice'}",
            f".include {ROOT / 'benches/whole_mixed.spice'}",
        ]
        probes = MIXED
    else:
        parts = [
            f'.model ola_sequencer_model d_cosim simulation="ivlng" '
            f'sim_args=["{ROOT / "build/ola_sequencer_cosim.vvp"}"] delay=100p',
            f".include {ROOT / 'benches/whole.spice'}",
        ]
        probes = TRANSISTOR
    cells = extracted_netlists(folder, netlist) if extracted else (netlist, folder / "bench_cells.spice")
    lines = [
        f"Whole readout, fixed phase at 22.5 and 67.5 degrees, {name}",
        f".include {header}",
        *(f".include {path}" for path in cells),
        f".param etf_amp={ETF_AMP}",
        f".include {ROOT / 'benches/models.spice'}",
        f".include {ROOT / 'benches/etf.spice'}",
        f".include {ROOT / 'benches/sequencer_io.spice'}",
        f".include {ROOT / 'circuits/ola_core.spice'}",
        f".include {ROOT / 'circuits/ola_readout.spice'}",
        f".include {ROOT / 'benches/stimulus.spice'}",
        *parts,
        f"Vmode mode 0 pwl(0 0 1u {vdd})",
        ".option bypass=1",
    ]
    lines += [phase_source(bit, *PHASE_CODES, vdd) for bit in range(5)]
    lines += trim_sources(vdd, code)

    # Run with device bypass and the usual trtol of 7, which ngspice lowers to 1 for d_cosim
    saved = COMMON_SAVED + list(probes)
    lines += [
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save " + " ".join(saved),
        f"tran {step} {stop:.9g}",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(deck, folder):
    print(f"running ngspice on {deck}", flush=True)
    begun = clock.time()
    before = os.times()
    log_path = deck.with_suffix(".log")
    error_path = deck.with_suffix(".err")

    # Keep the two streams apart, because the shim writes its reports to stderr in the middle of
    # d_cosim's lines on stdout
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=errors)

    # Fail on an error, an interrupted run or an input that reached the Verilog too late
    late, rest = [], ""
    for path in (log_path, error_path):
        try:
            found, kept = cosim.late_inputs(path.read_text(errors="replace"))
        except measure.MeasureError as error:
            raise SystemExit(f"ngspice output {path.name}: {error}")
        late += found
        rest += kept + "\n"
    if result.returncode != 0 or re.search(r"^\s*Error", rest, re.M) or "simulation interrupted" in rest.lower():
        tail = "\n".join(rest.splitlines()[-20:])
        raise SystemExit(f"ngspice failed (exit {result.returncode}):\n{tail}")
    latest = max(late, default=0.0)
    print(f"{len(late)} late d_cosim inputs, the latest by {latest * 1e12:.1f} ps", flush=True)
    if latest > COSIM_LATE_LIMIT:
        raise SystemExit(f"a d_cosim input reached the Verilog {latest * 1e12:.1f} ps late, "
                         f"more than {COSIM_LATE_LIMIT * 1e12:.0f} ps")
    after = os.times()
    used = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    print(f"ngspice took {clock.time() - begun:.0f} s wall, {used:.0f} s CPU", flush=True)


def captured(run, window, total, probes):
    """Captured total of one window, its total resolved over the counted edges, and each change's error."""
    start, stop = window
    changes = bench.direction_changes(run, start, stop)
    values = []
    for change in changes:
        at = change.time + FINE_READ
        bench.require_run_until(run, at, "the capture is read")
        bits = {name: int(run.levels(f"v({name})", [at])[0]) for name in capture.OUTPUTS}
        values.append(capture.decode(bits)[1])
    first, last = bench.counted_bounds(start, stop)
    resolved = bench.edge_resolved_total(run, changes, first, last, probes.clock, probes.enable)
    true = bench.catching_fractions(run, changes, probes.clock, "v(up_s1)")
    offsets = [value - fraction for value, fraction in zip(values, true)]
    return bench.captured_total(total, changes, values), resolved, offsets


def analyse(path, probes):
    """Figures of the whole-circuit test from its raw file, with the search code found."""
    with bench.stopping():
        run = whole.Run(path)

        # Find the counting windows from the strobes that start and stop the count
        windows = bench.counting_windows(run, run.only_edge("v(half)"), len(PHASE_CODES), strobe="v(strobe)")
        bench.check_windows(windows)

        # Read the search result and the CCO frequency over the two frames before counting
        first = windows[0][0]
        trim = bench.trim_state(run, first, first - 128 * bench.CLOCK_PERIOD, first, "v(xro.clk)")

        # Total the windows at the two phases
        totals = [bench.window_total(run, start, stop, prefix="w", enable=probes.enable, clock=probes.clock,
                                     direction=probes.direction)
                  for start, stop in windows]
        (total_a, resolved_a, counted_a), (total_b, resolved_b, counted_b) = totals
        sign_errors = bench.sign_errors([window.total for window in totals], EXPECTED_SIGNS)
        count_errors = bench.count_errors([window.total for window in totals],
                                          [window.counted for window in totals])

        # Add each change's captured fraction to the raw totals
        # A capture code that no CCO phase can give leaves the captured figures out.
        try:
            captures = [captured(run, window, window_total.total, probes)
                        for window, window_total in zip(windows, totals)]
        except (capture.CaptureError, measure.MeasureError) as error:
            print(f"capture not measured: {error}")
            captures = None

        # Average the supply power of the analog blocks while counting
        power = bench.mean_power(run, windows)

    # Print the figures
    print(f"search_code = {trim.code}")
    print(f"trim_error = {trim.trim_error}")
    print(f"cco_mhz = {trim.frequency / 1e6:.4f}")
    print(f"cco_error_pct = {bench.error_pct(trim.frequency):.4f}")
    print(f"total_22 = {total_a}")
    print(f"total_67 = {total_b}")
    print(f"sign_errors = {sign_errors}")
    print(f"total_difference = {total_a - total_b}")
    print(f"resolved_22 = {resolved_a:.4f}")
    print(f"resolved_67 = {resolved_b:.4f}")
    print(f"resolved_difference = {resolved_a - resolved_b:.4f}")
    print(f"counted_22 = {counted_a}")
    print(f"counted_67 = {counted_b}")
    print(f"count_errors = {count_errors}")
    print(f"analog_power_mw = {power * 1e3:.5f}")
    if captures is not None:
        (captured_a, edge_a, offsets_a), (captured_b, edge_b, offsets_b) = captures
        offsets = offsets_a + offsets_b
        centre = float(np.median(offsets))
        errors = [abs(captured_a - edge_a), abs(captured_b - edge_b)]
        print(f"captured_22 = {captured_a:.4f}")
        print(f"captured_67 = {captured_b:.4f}")
        print(f"edge_resolved_22 = {edge_a:.4f}")
        print(f"edge_resolved_67 = {edge_b:.4f}")
        print(f"capture_offset_cycles = {centre:.4f}")
        print(f"capture_spread_steps = {max(abs(value - centre) for value in offsets) * capture.STEPS:.3f}")
        print(f"capture_error_steps = {max(errors) * capture.STEPS / 2:.3f}")
    return trim.code


def power_window(run, frames=POWER_FRAMES):
    """The first frames of the test, from the strobe that starts the count."""
    enable = run.edges("v(en)")
    if enable.size == 0:
        raise measure.MeasureError("the test's count enable never rises")
    strobes = run.edges("v(strobe)")
    strobes = strobes[strobes > enable[0]]
    if strobes.size == 0:
        raise measure.MeasureError("no strobe after the count enable rises")
    start = float(strobes[0])
    return start, start + frames * 64 * bench.CLOCK_PERIOD


def analyse_power(path, code):
    """Readout power on transistors over the first frame of the test at a loaded code."""
    with bench.stopping():
        run = whole.Run(path)
        window = power_window(run)
        loaded = bench.code_at(run, window[0])
        if loaded != code:
            raise measure.MeasureError(f"the sequencer holds code {loaded}, not the loaded code {code}")
        power = bench.mean_power(run, [window])
    print(f"power_code = {loaded}")
    print(f"readout_power_mw = {power * 1e3:.5f}")


def main():
    folder, header, netlist, vdd = kit.command_bench(BENCH_CELLS)
    for image in ("ola_whole_cosim.vvp", "ola_sequencer_cosim.vvp"):
        if not (ROOT / "build" / image).exists():
            raise SystemExit(f"build/{image} is missing: run make rtl first")

    # Run the whole test on transistors, counter included, outside CI
    if sys.argv[1:] == ["whole"]:
        deck = write_deck(folder, "whole", header, netlist, vdd, mixed=False, stop=STOP_TIME, step=WHOLE_STEP)
        run_ngspice(deck, folder)
        print("reading whole.raw", flush=True)
        analyse(folder / "whole.raw", TRANSISTOR)
        return
    if sys.argv[1:]:
        raise SystemExit(f"unknown arguments {sys.argv[1:]}: give none, or whole")

    # Run the test with the counter's model, search included
    deck = write_deck(folder, "top", header, netlist, vdd, mixed=True, stop=STOP_TIME, step=MIXED_STEP)
    run_ngspice(deck, folder)
    print("reading top.raw", flush=True)
    code = analyse(folder / "top.raw", MIXED)

    # Run the first frame of the test on transistors from the code that the search found, with
    # the kit cells extracted
    if os.environ.get("SIGNOFF_CORNER") == POWER_CORNER:
        deck = write_deck(folder, "power", header, netlist, vdd, mixed=False, stop=POWER_STOP,
                          step=POWER_STEP, code=code, extracted=True)
        run_ngspice(deck, folder)
        print("reading power.raw", flush=True)
        analyse_power(folder / "power.raw", code)


if __name__ == "__main__":
    main()
