"""Whole readout on transistors: search, then fixed phase at 22.5 and 67.5 degrees."""

import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ola import measure, whole  # noqa: E402

CLOCK_PERIOD = 1.0 / 75e6
TARGET_HZ = 150e6
ETF_AMP = "10m"
PHASE_CODES = (4, 12)
SWITCH_TIME = 10.0e-6
STOP_TIME = 16.2e-6
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8")

SAVED = [
    "v(vdda)", "i(vdda)", "v(xro.clk)", "v(xro.xcounter.cclk)", "v(xro.xcounter.en_s)",
    "v(xro.xcounter.up_s)", "v(up)", "v(en)", "v(half)", "v(trim_error)",
    "v(idac5)", "v(idac4)", "v(idac3)", "v(idac2)", "v(idac1)", "v(idac0)",
    "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(q4)", "v(q5)", "v(q6)", "v(xro.xcore.ctrl)",
]


def kit_subcircuits(names, defined):
    """Kit-cell subcircuits that the bench needs and the cell netlist does not define."""
    wanted = [name for name in names if name.lower() not in defined]
    text = KIT_CELLS.read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SystemExit(f"kit cell {name} not found in {KIT_CELLS}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def phase_source(bit, first, second, vdd):
    level = [vdd if (code >> bit) & 1 else 0.0 for code in (first, second)]
    return (f"Vpt{bit} pt{bit} 0 pwl(0 0 1u {level[0]} {SWITCH_TIME:.9g} {level[0]} "
            f"{SWITCH_TIME + 1e-9:.9g} {level[1]})")


def write_deck(folder, header, netlist, vdd):
    # The run keeps ngspice's usual trtol of 7, which it lowers to 1 for d_cosim, with device
    # bypass. The 100 ps step keeps the counter's flops resolved at each CCO edge; a 300 ps step
    # let them jump between states.
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    (folder / "bench_cells.spice").write_text(kit_subcircuits(BENCH_CELLS, defined))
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
    log_text = (folder / "top.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", log_text, re.M) or "simulation interrupted" in log_text.lower():
        tail = "\n".join(log_text.splitlines()[-20:])
        raise SystemExit(f"ngspice failed (exit {result.returncode}):\n{tail}")
    children = os.times()
    print(f"ngspice took {clock.time() - begun:.0f} s wall, "
          f"{children.children_user + children.children_system:.0f} s CPU", flush=True)


COUNT = [f"v(q{i})" for i in range(7)]
CODE = [f"v(idac{i})" for i in range(6)]


def window_total(run, start, stop):
    """Raw counter total, resolved total and edge count of one counting window."""
    read_at = stop + 20 * CLOCK_PERIOD
    total = measure.signed(run.word(COUNT, read_at), 7)

    # Resolved total: CCO phase between the direction changes at the counter's input
    changes = np.sort(np.concatenate([run.edges("v(up)", rising=True), run.edges("v(up)", rising=False)]))
    changes = changes[(changes > start) & (changes < stop)]
    boundaries = np.concatenate([[start], changes, [stop]])
    upward = run.levels("v(up)", 0.5 * (boundaries[:-1] + boundaries[1:]))
    resolved = measure.resolved_total(run.edges("v(xro.clk)"), boundaries, np.where(upward, 1.0, -1.0))

    # Edges as the counter should have counted them, after its synchronisers
    counted = measure.signed_edge_count(
        run.edges("v(xro.xcounter.cclk)"), run.time, run.wave("v(xro.xcounter.en_s)"),
        run.wave("v(xro.xcounter.up_s)"), run.low, run.high, start - 10 * CLOCK_PERIOD, read_at)
    return total, resolved, counted


def analyse(path):
    """Figures of the top bench from its raw file."""
    run = whole.Run(path)

    # Counting windows from the enable at the counter's input
    search_end = run.only_edge("v(half)")
    en_rise = run.edges("v(en)", rising=True)
    en_fall = run.edges("v(en)", rising=False)
    en_rise = en_rise[en_rise > search_end]
    en_fall = en_fall[en_fall > search_end]
    if en_rise.size < 2 or en_fall.size < 2:
        raise SystemExit(f"expected two counting windows, found {en_rise.size} starts and {en_fall.size} ends")
    windows = list(zip(en_rise[:2], en_fall[:2]))
    for start, stop in windows:
        if abs((stop - start) / CLOCK_PERIOD - 256) > 0.5:
            raise SystemExit(f"counting window of {(stop - start) / CLOCK_PERIOD:.2f} clocks, not 256")

    # Search result and CCO frequency over the two frames before counting
    first = windows[0][0]
    code = run.word(CODE, first)
    trim_error = int(run.levels("v(trim_error)", [first])[0])
    frequency = measure.mean_frequency(run.edges("v(xro.clk)"), first - 128 * CLOCK_PERIOD, first)

    # Totals at the two phases
    (total_a, resolved_a, counted_a), (total_b, resolved_b, counted_b) = [
        window_total(run, start, stop) for start, stop in windows]
    sign_errors = int(total_a <= 0) + int(total_b >= 0)
    count_errors = max(abs(total_a - counted_a), abs(total_b - counted_b))

    # Readout power while counting
    supply = run.wave("v(vdda)") * -run.wave("i(vdda)")
    energy = 0.0
    span = 0.0
    for start, stop in windows:
        inside = (run.time >= start) & (run.time <= stop)
        time = run.time[inside]
        energy += float(np.sum(0.5 * (supply[inside][1:] + supply[inside][:-1]) * np.diff(time)))
        span += time[-1] - time[0]
    power = energy / span

    print(f"search_code = {code}")
    print(f"trim_error = {trim_error}")
    print(f"cco_mhz = {frequency / 1e6:.4f}")
    print(f"cco_error_pct = {100.0 * (frequency / TARGET_HZ - 1.0):.4f}")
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


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    image = ROOT / "build/ola_sequencer_cosim.vvp"
    if not image.exists():
        raise SystemExit(f"{image} is missing: run make rtl first")

    deck = write_deck(folder, header, netlist, vdd)
    run_ngspice(deck, folder)
    analyse(folder / "top.raw")


if __name__ == "__main__":
    main()
