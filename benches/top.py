"""Whole readout on transistors."""

import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ola import bench, capture, kit, measure, whole  # noqa: E402

ETF_AMP = "10m"
PHASE_CODES = (4, 12)
EXPECTED_SIGNS = (1, -1)
SWITCH_TIME = 10.0e-6
STOP_TIME = 17.1e-6
BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8")

COUNTER_BITS = 8
COUNT_ENABLE = "v(xro.xcounter.ce)"
COUNTER_CLOCK = "v(xro.xcounter.cclk)"

# Read the capture when the sequencer registers it, 6 clocks after each change
FINE_READ = 6 * bench.CLOCK_PERIOD

SAVED = [
    "v(vdda)", "i(vdda)", "v(xro.clk)", "v(xro.xcounter.cclk)", COUNT_ENABLE,
    "v(xro.xcounter.up_s)", "v(up)", "v(en)", "v(strobe)", "v(half)", "v(trim_error)",
    "v(idac5)", "v(idac4)", "v(idac3)", "v(idac2)", "v(idac1)", "v(idac0)",
    *(f"v(w{bit})" for bit in range(COUNTER_BITS)), "v(xro.ctrl)", "v(up_s1)", "v(window)",
    *(f"v({name})" for name in capture.OUTPUTS),
]


def phase_source(bit, first, second, vdd):
    level = [vdd if (code >> bit) & 1 else 0.0 for code in (first, second)]
    return (f"Vpt{bit} pt{bit} 0 pwl(0 0 1u {level[0]} {SWITCH_TIME:.9g} {level[0]} "
            f"{SWITCH_TIME + 1e-9:.9g} {level[1]})")


def write_deck(folder, header, netlist, vdd):
    # Include the readout and its sequencer
    lines = [
        "Whole readout, fixed phase at 22.5 and 67.5 degrees",
        f".include {header}",
        f".include {netlist}",
        f".include {folder / 'bench_cells.spice'}",
        f".param etf_amp={ETF_AMP}",
        f'.model ola_sequencer_model d_cosim simulation="ivlng" '
        f'sim_args=["{ROOT / "build/ola_sequencer_cosim.vvp"}"] delay=100p',
        f".include {ROOT / 'benches/models.spice'}",
        f".include {ROOT / 'benches/etf.spice'}",
        f".include {ROOT / 'benches/sequencer_io.spice'}",
        f".include {ROOT / 'circuits/ola_core.spice'}",
        f".include {ROOT / 'circuits/ola_readout.spice'}",
        f".include {ROOT / 'benches/stimulus.spice'}",
        f".include {ROOT / 'benches/whole.spice'}",
        f"Vmode mode 0 pwl(0 0 1u {vdd})",
        ".option bypass=1",
    ]
    lines += [phase_source(bit, *PHASE_CODES, vdd) for bit in range(5)]

    # Run with device bypass and the usual trtol of 7, which ngspice lowers to 1 for d_cosim
    # The 100 ps step keeps the counter's flops resolved at each CCO edge, because a 300 ps step
    # let them jump between states.
    lines += [
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save " + " ".join(SAVED),
        f"tran 100p {STOP_TIME:.9g}",
        "write top.raw",
        ".endc",
        ".end",
    ]
    deck = folder / "top.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(deck, folder):
    print(f"running ngspice on {deck}", flush=True)
    begun = clock.time()
    with open(folder / "top.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)

    # Fail on an error or an interrupted run
    log_text = (folder / "top.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", log_text, re.M) or "simulation interrupted" in log_text.lower():
        tail = "\n".join(log_text.splitlines()[-20:])
        raise SystemExit(f"ngspice failed (exit {result.returncode}):\n{tail}")
    children = os.times()
    print(f"ngspice took {clock.time() - begun:.0f} s wall, "
          f"{children.children_user + children.children_system:.0f} s CPU", flush=True)


def captured(run, window, total):
    """Captured total of one window, its total resolved over the counted edges, and each change's error."""
    start, stop = window
    changes = bench.direction_changes(run, start, stop)
    values = []
    for change in changes:
        at = change.time + FINE_READ
        bench.require_run_until(run, at, "the capture is read")
        bits = {name: int(run.levels(f"v({name})", [at])[0]) for name in capture.OUTPUTS}
        values.append(capture.decode(bits)[1])
    resolved = bench.edge_resolved_total(run, changes, start - 10 * bench.CLOCK_PERIOD,
                                         stop + 20 * bench.CLOCK_PERIOD, COUNTER_CLOCK, COUNT_ENABLE)
    true = bench.catching_fractions(run, changes, COUNTER_CLOCK, "v(up_s1)")
    offsets = [value - fraction for value, fraction in zip(values, true)]
    return bench.captured_total(total, changes, values), resolved, offsets


def analyse(path):
    """Figures of the top bench from its raw file."""
    with bench.stopping():
        run = whole.Run(path)

        # Find the counting windows from the strobes that start and stop the count
        windows = bench.counting_windows(run, run.only_edge("v(half)"), len(PHASE_CODES), strobe="v(strobe)")
        bench.check_windows(windows)

        # Read the search result and the CCO frequency over the two frames before counting
        first = windows[0][0]
        trim = bench.trim_state(run, first, first - 128 * bench.CLOCK_PERIOD, first, "v(xro.clk)")

        # Total the windows at the two phases
        totals = [bench.window_total(run, start, stop, bits=COUNTER_BITS, prefix="w", enable=COUNT_ENABLE)
                  for start, stop in windows]
        (total_a, resolved_a, counted_a), (total_b, resolved_b, counted_b) = totals
        sign_errors = bench.sign_errors([window.total for window in totals], EXPECTED_SIGNS)
        count_errors = bench.count_errors([window.total for window in totals],
                                          [window.counted for window in totals])

        # Add each change's captured fraction to the raw totals
        # A capture code that no CCO phase can give leaves the captured figures out.
        try:
            captures = [captured(run, window, window_total.total) for window, window_total in zip(windows, totals)]
        except (capture.CaptureError, measure.MeasureError) as error:
            print(f"capture not measured: {error}")
            captures = None

        # Average the readout power while counting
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
    print(f"readout_power_mw = {power * 1e3:.5f}")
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


def main():
    folder, header, netlist, vdd = kit.command_bench(BENCH_CELLS)
    image = ROOT / "build/ola_sequencer_cosim.vvp"
    if not image.exists():
        raise SystemExit(f"{image} is missing: run make rtl first")

    deck = write_deck(folder, header, netlist, vdd)
    run_ngspice(deck, folder)
    print("reading top.raw", flush=True)
    analyse(folder / "top.raw")


if __name__ == "__main__":
    main()
