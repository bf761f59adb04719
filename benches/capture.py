"""Phase capture against the CCO waveform."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ola import capture, kit, measure, raw  # noqa: E402
from ola.bench import stopping  # noqa: E402

TARGETS_HZ = {"150": 150e6, "peak": 240e6}
STAIRCASE_UA = (14.0, 20.0, 26.0, 32.0)
SEGMENT = 120e-9
SETTLE = 50e-9
# Set CAPTURE_SWEEP and CAPTURE_STEP only to compare a short sweep against a finer step
SWEEP = int(os.environ.get("CAPTURE_SWEEP", 4 * capture.STEPS))
CYCLES_APART = 4
NEAR_EDGE_PS = (-90, -60, -40, -20, -4, 0, 4)
PROBES = (30e-9, 45e-9)
WINDOW_OPEN = 20e-9
START = 70e-9
STEP = float(os.environ.get("CAPTURE_STEP", 100e-12))
BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_1",
               "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dlclkp_1")

# CCO, capture and the counter's clock tree with its first direction flop
CIRCUIT = """
.option bypass=1
Vsup vdd 0 {vdd}
Isink ctrl 0 dc {current}
Cctrl ctrl 0 70f
Xcco vdd 0 ctrl clk ph0 ph1 ph2 ph3 ph4 ph5 ola_cco
.ic v(xcco.n1)=0
Cw_clk clk 0 10f
Cw_ph1 ph1 0 5f
Cw_ph3 ph3 0 5f
Cw_ph5 ph5 0 5f

* counter clock tree
* The sclk leaf carries its load in ola_counter. The cclk leaf carries more than its 14.4 fF of
* pins there, but nothing that the capture uses hangs on it.
Xtrunk clk 0 0 vdd vdd ctree sky130_fd_sc_hd__clkbuf_4
Xcclk ctree 0 0 vdd vdd cclk sky130_fd_sc_hd__clkbuf_4
Xsclk ctree 0 0 vdd vdd sclk sky130_fd_sc_hd__clkbuf_4
Cl_cclk cclk 0 26f
Cl_sclk sclk 0 21f
Xup1 sclk up vdd 0 0 vdd vdd up_s1 sky130_fd_sc_hd__dfrtp_1
Cw_up_s1 up_s1 0 5f

* sequencer outputs through kit buffers
Xupbuf up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xwindowbuf window_src 0 0 vdd vdd window sky130_fd_sc_hd__buf_2
Cw_up up 0 10f
Cw_window window 0 10f

Xcapture vdd 0 ctrl ph1 ph3 ph5 clk up up_s1 window
+ {outputs} ola_capture
"""

STAND_IN = """Xload_ph1 ph1 window 0 0 vdd vdd load_ph1 sky130_fd_sc_hd__nand2_1
Xload_ph3 ph3 window 0 0 vdd vdd load_ph3 sky130_fd_sc_hd__nand2_1
Xload_ph5 ph5 window 0 0 vdd vdd load_ph5 sky130_fd_sc_hd__nand2_1
Xload_clk clk window 0 0 vdd vdd load_clk sky130_fd_sc_hd__dlclkp_1"""


def run_deck(folder, name, header, netlist, body):
    deck = folder / f"{name}.spice"
    deck.write_text(f"Phase capture, {name}\n.include {header}\n.include {netlist}\n"
                    f".include {folder / 'bench_cells.spice'}\n{body}\n.end\n")
    print(f"capture bench: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        tail = "\n".join(log.splitlines()[-15:])
        raise SystemExit(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}")
    path = folder / f"{name}.raw"
    if not path.exists():
        raise SystemExit(f"ngspice wrote no {path}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"capture bench: {name} took {cpu:.1f} s of CPU", flush=True)
    return raw.read_raw(path), cpu


def circuit(current, up_points, window_points, vdd):
    text = CIRCUIT.replace("{outputs}", " ".join(capture.OUTPUTS)).replace("{current}", f"{current:.6g}")
    text = text.replace("{vdd}", f"{vdd:.6g}")
    up = " ".join(f"{time:.12g} {level:.4g}" for time, level in up_points)
    window = " ".join(f"{time:.12g} {level:.4g}" for time, level in window_points)
    return text + f"\nVup up_src 0 pwl({up})\nVwindow window_src 0 pwl({window})\n"


def transient(stop, saves, raw_name, step=None):
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"save {' '.join(saves)}",
        f"tran 10p {stop:.12g} 0 {step or STEP:.3g}",
        f"write {raw_name}",
        ".endc",
    ])


def levels(changes, start_level=0.0, edge=50e-12):
    """PWL points for a level that changes at the times given, with 50 ps edges."""
    points = [(0.0, start_level)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + edge, level)]
    return points


def find_currents(folder, header, netlist, vdd):
    """Control currents for each target frequency, from a staircase of currents."""
    body = circuit(STAIRCASE_UA[0] * 1e-6, [(0.0, 0.0)], [(0.0, 0.0)], vdd)

    # Replace the idle capture by its loads on the taps and the clock, which cost far less time
    start = body.index("Xcapture")
    end = body.index("ola_capture", start) + len("ola_capture")
    body = body[:start] + STAND_IN + body[end:]
    steps = levels([(index * SEGMENT, current * 1e-6) for index, current in enumerate(STAIRCASE_UA)][1:],
                   STAIRCASE_UA[0] * 1e-6, 1e-9)
    body = body.replace(f"Isink ctrl 0 dc {STAIRCASE_UA[0] * 1e-6:.6g}",
                        "Isink ctrl 0 pwl(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in steps) + ")")
    stop = len(STAIRCASE_UA) * SEGMENT
    plot, cpu = run_deck(folder, "staircase", header, netlist, body + transient(stop, ["v(clk)"], "staircase.raw"))
    edges = measure.crossings(raw.vector(plot, "time"), raw.vector(plot, "v(clk)"), vdd / 2)
    frequency = np.array([measure.mean_frequency(edges, index * SEGMENT + SETTLE, (index + 1) * SEGMENT - 5e-9)
                          for index in range(len(STAIRCASE_UA))])
    if np.any(np.diff(frequency) <= 0):
        raise SystemExit("the CCO frequency does not rise with current")
    currents = {}
    for label, target in TARGETS_HZ.items():
        if not frequency[0] <= target <= frequency[-1]:
            raise SystemExit(f"the staircase does not reach {target / 1e6:.0f} MHz")
        currents[label] = float(np.interp(target, frequency, STAIRCASE_UA)) * 1e-6
    return currents, cpu


def windows(times, period, until=None):
    """Window high from 40 ns until a time, then from 1.5 cycles before each later change to 3 cycles after it."""
    points = [(0.0, 0.0), (WINDOW_OPEN, 0.0), (WINDOW_OPEN + 50e-12, 1.0)]
    if until is None:
        return points
    points += [(until, 1.0), (until + 50e-12, 0.0)]
    for time in times:
        points += [(time - 1.5 * period, 0.0), (time - 1.5 * period + 50e-12, 1.0),
                   (time + 3 * period, 1.0), (time + 3 * period + 50e-12, 0.0)]
    return points


def scaled(points, vdd):
    return [(time, level * vdd) for time, level in points]


def probe_run(folder, header, netlist, vdd, current, label, until):
    """Clock edges at the synchroniser and up's buffer delay, from a run with the probe changes alone."""
    up = levels([(PROBES[0], 1.0), (PROBES[1], 0.0)])
    body = circuit(current, scaled(up, vdd), scaled(windows([], 0.0), vdd), vdd)
    name = f"probe_{label}"
    plot, cpu = run_deck(folder, name, header, netlist, body + transient(until, ["v(sclk)", "v(up)"], f"{name}.raw"))
    time = raw.vector(plot, "time")
    edges = measure.crossings(time, raw.vector(plot, "v(sclk)"), vdd / 2)
    rise = measure.crossings(time, raw.vector(plot, "v(up)"), vdd / 2)
    fall = measure.crossings(time, raw.vector(plot, "v(up)"), vdd / 2, rising=False)
    if rise.size != 1 or fall.size != 1:
        raise SystemExit(f"{label}: the probe run shows {rise.size} rises and {fall.size} falls of up, not one each")
    delay = {True: rise[0] - PROBES[0] - 25e-12, False: fall[0] - PROBES[1] - 25e-12}
    return edges, delay, cpu


def schedule(edges, delay, period):
    """Change times at the source: changes close to clock edges first, then a sweep over one cycle."""
    spacing = CYCLES_APART * period
    times = []
    edge_index = int(np.searchsorted(edges, START))
    for index, shift in enumerate(NEAR_EDGE_PS):
        rising = len(PROBES) % 2 == 0 and index % 2 == 0
        edge = edges[edge_index + index * CYCLES_APART]
        times.append(edge + shift * 1e-12 - delay[rising] - 25e-12)
    base = times[-1] + spacing
    times += [base + index * spacing + index / SWEEP * period for index in range(SWEEP)]
    return np.array(times), spacing


def sweep(folder, header, netlist, vdd, current, label):
    """One transient with changes near clock edges and across a cycle; returns the waveform's and captured values."""
    near = len(NEAR_EDGE_PS) * CYCLES_APART
    until = START + (near + 3) / TARGETS_HZ[label]
    edges, delay, cpu_probe = probe_run(folder, header, netlist, vdd, current, label, until)
    period = float(np.median(np.diff(edges[edges > START / 2])))
    times, spacing = schedule(edges, delay, period)
    changes = [(time, float((index + len(PROBES) + 1) % 2)) for index, time in enumerate(times)]
    up = levels([(PROBES[0], 1.0), (PROBES[1], 0.0)] + changes)
    stop = times[-1] + spacing
    name = f"sweep_{label}"
    saves = ["v(sclk)", "v(up)", "v(up_s1)"] + [f"v({output})" for output in capture.OUTPUTS]
    body = circuit(current, scaled(up, vdd), scaled(windows(times[len(NEAR_EDGE_PS):], period, times[len(NEAR_EDGE_PS) - 1] + 3 * period), vdd), vdd)
    plot, cpu = run_deck(folder, name, header, netlist, body + transient(stop, saves, f"{name}.raw"))
    time = raw.vector(plot, "time")
    edges = measure.crossings(time, raw.vector(plot, "v(sclk)"), vdd / 2)
    crossings = np.sort(np.concatenate([measure.crossings(time, raw.vector(plot, "v(up)"), vdd / 2, rising=rising)
                                        for rising in (True, False)]))
    caught = np.sort(np.concatenate([measure.crossings(time, raw.vector(plot, "v(up_s1)"), vdd / 2, rising=rising)
                                     for rising in (True, False)]))
    expected = times.size + len(PROBES)
    if crossings.size != expected or caught.size != expected:
        raise SystemExit(f"{label}: {crossings.size} changes of up and {caught.size} of up_s1, expected {expected}")
    crossings, caught = crossings[len(PROBES):], caught[len(PROBES):]

    # Waveform's value: the catching edge less the clock phase at the change, both at the synchroniser
    catching = np.array([np.nonzero(edges < moment)[0][-1] for moment in caught])
    true = catching - measure.cycle_phase(edges, crossings)
    nearest = np.min(np.abs(crossings[:, None] - edges[None, :]), axis=1)

    # Read the outputs 3 cycles after each change and just before the next
    bits, unstable = {}, 0
    with stopping():
        for output in capture.OUTPUTS:
            vector = raw.vector(plot, f"v({output})")
            early = measure.level_at(time, vector, crossings + 3 * period, 0.3 * vdd, 0.7 * vdd)
            late = measure.level_at(time, vector, crossings + spacing - 0.2 * period, 0.3 * vdd, 0.7 * vdd)
            unstable += int(np.sum(early != late))
            bits[output] = late.astype(int)
    return {"true": true, "bits": bits, "unstable": unstable, "nearest": nearest, "period": period,
            "rising": np.array([(index + len(PROBES) + 1) % 2 == 1 for index in range(times.size)]),
            "sweep": slice(len(NEAR_EDGE_PS), None), "cpu": cpu + cpu_probe, "simulated": stop}


def step_widths(phase, code):
    """Width of each code in steps, from the midpoints between swept changes that read different codes."""
    order = np.argsort(phase)
    phase, code = phase[order], code[order]
    changes = [index for index in range(code.size) if code[index] != code[index - 1]]
    bounds = [(phase[index - 1] + ((phase[index] - phase[index - 1]) % 1.0) / 2) % 1.0 for index in changes]
    widths = [((bounds[(number + 1) % len(bounds)] - bounds[number]) % 1.0) * capture.STEPS
              for number in range(len(bounds))]
    return np.array(widths), len(changes)


def judge(result, label):
    """Steps, DNL and consistency of one sweep."""
    true, bits = result["true"], result["bits"]
    decoded = []
    for index in range(true.size):
        try:
            decoded.append(capture.decode({name: bits[name][index] for name in capture.OUTPUTS}))
        except capture.CaptureError as error:
            raise SystemExit(f"{label}: change {index} at {true[index]:.3f} cycles: {error}") from error
    steps = np.array([step for step, _ in decoded])
    captured = np.array([value for _, value in decoded])

    # Offset between captured and waveform values, then the changes off it by more than a step
    error = captured - true
    offset = float(np.median(error))
    wrong = np.abs(error - offset) > 1.0 / capture.STEPS
    wrong_edge = int(np.sum(np.abs(error - offset) > 0.5))
    split = float(np.median(error[result["rising"]]) - np.median(error[~result["rising"]]))
    for index in np.nonzero(wrong)[0]:
        print(f"capture bench: {label} change {index}: captured {captured[index]:.4f}, waveform {true[index]:.4f}, "
              f"step {steps[index]}", flush=True)

    # Step widths over the swept cycle
    # Each change's phase is moved by its direction's median offset, so that the split between
    # rising and falling changes, reported on its own, does not widen or narrow the steps.
    chosen = result["sweep"]
    shift = np.where(result["rising"], np.median(error[result["rising"]]), np.median(error[~result["rising"]]))
    phase = (-true[chosen] - shift[chosen]) % 1.0
    widths, runs = step_widths(phase, steps[chosen])
    distinct = np.unique(steps[chosen]).size
    if runs != distinct:
        print(f"capture bench: {label} codes are not monotonic ({runs} runs for {distinct} codes)", flush=True)
    dnl = float(np.max(np.abs(widths - 1.0))) if runs == distinct else float(capture.STEPS)

    return {
        f"capture_steps_{label}": distinct,
        f"capture_dnl_steps_{label}": dnl,
        f"capture_consistency_errors_{label}": int(np.sum(wrong)) + result["unstable"],
        f"capture_wrong_edge_{label}": wrong_edge,
        f"capture_unstable_outputs_{label}": result["unstable"],
        f"capture_offset_cycles_{label}": offset,
        f"capture_offset_split_ps_{label}": split * result["period"] * 1e12,
        f"capture_least_value_{label}": float(np.min(captured)),
        f"capture_greatest_value_{label}": float(np.max(captured)),
        f"capture_nearest_edge_ps_{label}": float(np.min(result["nearest"])) * 1e12,
        f"capture_cpu_s_{label}": result["cpu"],
    }, steps, captured


def main():
    if SWEEP < 4 * capture.STEPS:
        raise SystemExit(f"a sweep of {SWEEP} changes is shorter than the {4 * capture.STEPS} that the capture needs")
    folder, header, netlist, vdd = kit.command_bench(BENCH_CELLS)

    # Find the control currents for 150 MHz and the 10 mV test's peak
    currents, cpu = find_currents(folder, header, netlist, vdd)
    figures = {}
    total_cpu = cpu
    for label, current in currents.items():
        figures[f"capture_current_ua_{label}"] = current * 1e6

        # Sweep the change across one CCO cycle and judge the codes
        result = sweep(folder, header, netlist, vdd, current, label)
        total_cpu += result["cpu"]
        judged, steps, captured = judge(result, label)
        figures.update(judged)
        figures[f"capture_rate_s_per_us_{label}"] = result["cpu"] / (result["simulated"] * 1e6)
        columns = [result["true"], steps, captured] + [result["bits"][name] for name in capture.OUTPUTS]
        np.savetxt(folder / f"codes_{label}.txt", np.column_stack(columns),
                   fmt=["%.6f", "%d", "%.6f"] + ["%d"] * len(capture.OUTPUTS),
                   header="waveform step captured " + " ".join(capture.OUTPUTS))

    figures["capture_steps"] = min(figures[f"capture_steps_{label}"] for label in currents)
    figures["capture_dnl_steps"] = max(figures[f"capture_dnl_steps_{label}"] for label in currents)
    figures["capture_consistency_errors"] = sum(figures[f"capture_consistency_errors_{label}"] for label in currents)
    figures["capture_nearest_edge_ps"] = min(figures[f"capture_nearest_edge_ps_{label}"] for label in currents)
    figures["capture_cpu_s"] = total_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
