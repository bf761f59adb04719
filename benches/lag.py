"""Front-end lag and gain at the search code."""

import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ola import capture, kit, measure, raw  # noqa: E402

TARGET_HZ = 150e6
DRIVE_HZ = 1.171875e6
CURRENT_STEPS_UA = (12.0, 14.0, 16.0, 18.0, 21.0)
RAMP = 1.5e-6
SEGMENT = 0.25e-6
SETTLE = 0.05e-6
CODE_PINS = ("code5", "code4", "code3", "code2", "code1", "code0")
OPERATING_POINT = ("headroom_v", "ctrl_v", "cco_current_ua", "gm_out_ua", "vds_pair_min_v", "vds_cascode_min_v")
BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4")
# Input offset sigma of ola_gm: gm bench, tt, 24 mismatch samples (schematic), 2.72 mV
OFFSET_SIGMA_MV = 2.72
OFFSET_SIGMAS = 4
TEST_AMPLITUDE_RATIO = 10

# Front end as ola_core wires it, with ammeters on ctrl and the bench ETF at its DC
# The sources in the ETF's legs carry the AC drive and, through extra, an added input offset.
FRONT_END = """
* bench ETF at the mean heater power of the drive, with its own 10 kOhm legs
Vheat heater 0 {vdd/sqrt(2)}
Xetf heater 0 etfp etfn etf amp=1m tk=300.15
.param extra=0
Vemfp inp etfp dc {extra/2} ac 0.5
Vemfn inn etfn dc {-1*extra/2} ac -0.5

* oscillator core with ammeters on ctrl
Xbias vdd 0 ib_gm ib_idac ola_bias
Xgm vdd 0 inp inn gm_out ib_gm ola_gm
Vgm_out gm_out ctrl 0
Xidac vdd 0 ib_idac code5 code4 code3 code2 code1 code0 half idac_out ola_idac
Vidac_out ctrl idac_out 0
Xcco vdd 0 ctrl clk ph0 ph1 ph2 ph3 ph4 ph5 ola_cco
Xclkbuf clk 0 0 vdd vdd cclk sky130_fd_sc_hd__clkbuf_4
Ccclk cclk 0 25f

* capture, held idle, on ctrl and the taps
Xcapture vdd 0 ctrl ph1 ph3 ph5 clk 0 0 0
+ cap_b0_p1 cap_b0_p3 cap_b0_p5 cap_b1_p1 cap_b1_p3 cap_b1_p5 cap_b2_p1 cap_b2_p3 cap_b2_p5
+ cap_b3_p1 cap_b3_p3 cap_b3_p5 cap_tr cap_tf cap_parity ola_capture

* estimated wire loads
Cw_inp inp 0 10f
Cw_inn inn 0 10f
Cw_ctrl ctrl 0 10f
Cw_ibgm ib_gm 0 10f
Cw_ibidac ib_idac 0 10f
Cw_clk clk 0 10f
Cw_ph0 ph0 0 5f
Cw_ph1 ph1 0 5f
Cw_ph2 ph2 0 5f
Cw_ph3 ph3 0 5f
Cw_ph4 ph4 0 5f
Cw_ph5 ph5 0 5f
Cw_code5 code5 0 10f
Cw_code4 code4 0 10f
Cw_code3 code3 0 10f
Cw_code2 code2 0 10f
Cw_code1 code1 0 10f
Cw_code0 code0 0 10f
Cw_half half 0 10f
"""


def code_drivers(levels, vdd):
    """Kit buffers on the code and half pins, each fed from a PWL source of (time, code) steps."""
    lines = []
    for bit, pin in zip(range(5, -1, -1), CODE_PINS):
        points = " ".join(f"{time:.9g} {vdd if (code >> bit) & 1 else 0.0}" for time, code in levels["code"])
        lines.append(f"V{pin} {pin}_src 0 pwl({points})")
        lines.append(f"X{pin} {pin}_src 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")
    points = " ".join(f"{time:.9g} {vdd * half}" for time, half in levels["half"])
    lines.append(f"Vhalf half_src 0 pwl({points})")
    lines.append("Xhalf half_src 0 0 vdd vdd half sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def held(code, half):
    return {"code": [(0.0, code)], "half": [(0.0, half)]}


def run_deck(folder, name, header, netlist, body):
    deck = folder / f"{name}.spice"
    deck.write_text(f"Front end, {name}\n.include {header}\n.include {netlist}\n"
                    f".include {folder / 'bench_cells.spice'}\n"
                    f".include {ROOT / 'benches/etf.spice'}\n{FRONT_END}\n{body}\n.end\n")
    print(f"lag bench: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        tail = "\n".join(log.splitlines()[-15:])
        raise SystemExit(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}")
    return log


def figures(log, names):
    """Values echoed as 'name = value' by a deck, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)", log, re.M)
        if len(values) != 1:
            raise SystemExit(f"expected one value of {name}, found {len(values)}")
        found[name] = float(values[0])
    return found


def started_reference(folder, header, netlist, vdd):
    """Reference current after a supply ramp, against which each operating point is checked."""
    body = "\n".join([
        "Vsup vdd 0 pwl(0 0 1u {vdd})",
        code_drivers(held(32, 0), vdd),
        ".control",
        "set num_threads=1",
        "save v(ib_gm)",
        "tran 2n 3u",
        "meas tran ib_gm_v find v(ib_gm) at=3u",
        "echo \"ib_gm_v = $&ib_gm_v\"",
        ".endc",
    ])
    return figures(run_deck(folder, "ramp", header, netlist, body), ["ib_gm_v"])["ib_gm_v"]


def code_table(folder, header, netlist, vdd, ib_gm_v):
    """Control current against code at the ETF's DC, half cell off, from operating points.

    Two more points at code 32 add an input offset of -4 sigma, and of +4 sigma with the
    ETF's DC raised to the 10 mV test's, and give the change in the gm stage's output.
    """
    body = "\n".join([
        ".param code=0",
        "Vsup vdd 0 {vdd}",
        *(f"E{pin} {pin} 0 vdd 0 {{floor(code/{1 << bit}) - 2*floor(code/{2 << bit})}}"
          for bit, pin in zip(range(5, -1, -1), CODE_PINS)),
        "Ehalf half 0 0 0 0",
        ".nodeset v(ib_gm)=" + f"{ib_gm_v:.6g}",
        ".control",
        "set num_threads=1",
        "let k = 0",
        "while k < 64",
        "  alterparam code = $&k",
        "  reset",
        "  op",
        "  let current = (i(vidac_out) - i(vgm_out))*1e6",
        "  let ib = v(ib_gm)",
        "  echo \"row $&k $&current $&ib\"",
        "  let k = k + 1",
        "end",
        "let etf_dc = v(etfp) - v(etfn)",
        "echo \"etf_dc_v = $&etf_dc\"",
        f"let low = -{OFFSET_SIGMAS}*{OFFSET_SIGMA_MV}e-3",
        f"let high = {OFFSET_SIGMAS}*{OFFSET_SIGMA_MV}e-3 + {TEST_AMPLITUDE_RATIO - 1}*etf_dc",
        "set low_v = \"$&low\"",
        "set high_v = \"$&high\"",
        "alterparam code = 32",
        "reset",
        "op",
        "echo \"gm_base_a = $&i(vgm_out)\"",
        "alterparam extra = $low_v",
        "reset",
        "op",
        "echo \"gm_low_a = $&i(vgm_out)\"",
        "alterparam extra = $high_v",
        "reset",
        "op",
        "echo \"gm_high_a = $&i(vgm_out)\"",
        ".endc",
    ])
    log = run_deck(folder, "codes", header, netlist, body)
    rows = re.findall(r"^row (\S+) (\S+) (\S+)", log, re.M)
    if len(rows) != 64:
        raise SystemExit(f"expected 64 operating points, found {len(rows)}")
    table = np.array([[float(value) for value in row] for row in rows])
    if np.any(np.abs(table[:, 2] - ib_gm_v) > 0.01):
        raise SystemExit("an operating point is not the started reference")
    found = figures(log, ["etf_dc_v", "gm_base_a", "gm_low_a", "gm_high_a"])
    shifts = {"etf_dc_v": found["etf_dc_v"],
              "gm_low_a": found["gm_low_a"] - found["gm_base_a"],
              "gm_high_a": found["gm_high_a"] - found["gm_base_a"]}
    return table[:, 1], shifts


def code_needed(currents, target_ua):
    """Code, with fractions, at which the control current reaches target_ua.

    Beyond the table the line through its ends carries on, so a code out of range prints as
    below 0 or above 63.
    """
    if np.any(np.diff(currents) <= 0):
        raise SystemExit("the control current does not rise with the code")
    codes = np.arange(len(currents))
    if currents[0] <= target_ua <= currents[-1]:
        return float(np.interp(target_ua, currents, codes))
    slope = (currents[-1] - currents[0]) / (len(currents) - 1)
    end = 0 if target_ua < currents[0] else len(currents) - 1
    return end + (target_ua - currents[end]) / slope


def staircase(folder, header, netlist, vdd, codes):
    """CCO frequency, control voltage and control current at each code of a staircase."""
    steps = [(RAMP + index * SEGMENT, code) for index, code in enumerate(codes)]
    levels = {"code": [(0.0, codes[0])], "half": [(0.0, 0)]}
    for time, code in steps[1:]:
        previous = levels["code"][-1][1]
        levels["code"] += [(time, previous), (time + 50e-12, code)]
    stop = RAMP + len(codes) * SEGMENT + 20e-9
    body = "\n".join([
        "Vsup vdd 0 pwl(0 0 1u {vdd})",
        code_drivers(levels, vdd),
        ".control",
        "set num_threads=1",
        "save v(vdd) v(clk) v(ctrl) i(vidac_out) i(vgm_out)",
        f"tran 100p {stop:.9g}",
        "write staircase.raw",
        ".endc",
    ])
    run_deck(folder, "staircase", header, netlist, body)
    plot = raw.read_raw(folder / "staircase.raw")
    time = raw.vector(plot, "time")
    edges = measure.crossings(time, raw.vector(plot, "v(clk)"), vdd / 2)
    ctrl = raw.vector(plot, "v(ctrl)")
    current = raw.vector(plot, "i(vidac_out)") - raw.vector(plot, "i(vgm_out)")
    rows = []
    for start, _ in steps:
        begin, end = start + SETTLE, start + SEGMENT
        inside = (time >= begin) & (time <= end)
        rows.append((measure.mean_frequency(edges, begin, end),
                     float(np.trapezoid(ctrl[inside], time[inside]) / (end - begin)),
                     float(np.trapezoid(current[inside], time[inside]) / (end - begin))))
    return np.array(rows)


def small_signal(folder, header, netlist, vdd, code):
    """Operating point and AC response at the search code with the half cell on."""
    body = "\n".join([
        "Vsup vdd 0 {vdd}",
        *(f"E{pin} {pin} 0 vdd 0 {(code >> bit) & 1}" for bit, pin in zip(range(5, -1, -1), CODE_PINS)),
        "Ehalf half 0 vdd 0 1",
        ".control",
        "set num_threads=1",
        "op",
        "let headroom_v = v(vdd) - v(ctrl)",
        "let ctrl_v = v(ctrl)",
        "let cco_current_ua = (i(vidac_out) - i(vgm_out))*1e6",
        "let gm_out_ua = i(vgm_out)*1e6",
        "let vds_p = v(xgm.drain_p) - v(xgm.tail)",
        "let vds_n = v(xgm.drain_n) - v(xgm.tail)",
        "let vds_pair_min_v = vds_p",
        "if vds_n < vds_p",
        "  let vds_pair_min_v = vds_n",
        "end",
        "let vcas_p = v(xgm.mirror) - v(xgm.drain_p)",
        "let vcas_n = v(ctrl) - v(xgm.drain_n)",
        "let vds_cascode_min_v = vcas_p",
        "if vcas_n < vcas_p",
        "  let vds_cascode_min_v = vcas_n",
        "end",
        *(f'echo "{name} = $&{name}"' for name in OPERATING_POINT),
        # The control current follows -v(ctrl), and a positive EMF lowers it.
        f"ac lin 1 {DRIVE_HZ} {DRIVE_HZ}",
        "let lag_deg = -180/pi*ph(v(ctrl))",
        "let ctrl_gain = mag(v(ctrl))",
        "echo \"lag_deg = $&lag_deg\"",
        "echo \"ctrl_gain = $&ctrl_gain\"",
        ".endc",
    ])
    log = run_deck(folder, "small_signal", header, netlist, body)
    return figures(log, [*OPERATING_POINT, "lag_deg", "ctrl_gain"])


def main():
    folder, header, netlist, vdd = kit.command_bench(BENCH_CELLS)

    # Start the reference and tabulate the control current against code
    ib_gm_v = started_reference(folder, header, netlist, vdd)
    currents, shifts = code_table(folder, header, netlist, vdd, ib_gm_v)

    # Run the CCO over a staircase of codes around its 150 MHz current
    codes = sorted({int(np.argmin(np.abs(currents - target))) for target in CURRENT_STEPS_UA})
    rows = staircase(folder, header, netlist, vdd, codes)
    frequency, ctrl, current = rows[:, 0], rows[:, 1], rows[:, 2] * 1e6
    above = np.nonzero(frequency >= TARGET_HZ)[0]
    if above.size == 0 or above[0] == 0:
        raise SystemExit("the staircase does not bracket 150 MHz: " +
                         ", ".join(f"code {c} {f / 1e6:.1f} MHz" for c, f in zip(codes, frequency)))
    upper = above[0]
    lower = upper - 1
    share = (TARGET_HZ - frequency[lower]) / (frequency[upper] - frequency[lower])
    i150 = current[lower] + share * (current[upper] - current[lower])
    kcco = (frequency[upper] - frequency[lower]) / (current[upper] - current[lower]) / 1e6
    slope_per_volt = (frequency[upper] - frequency[lower]) / (ctrl[upper] - ctrl[lower]) / 1e6

    # Search result: the largest code that runs the CCO below 150 MHz
    below = np.nonzero(currents < i150)[0]
    code = int(below[-1]) if below.size else 0

    # Code needed at 1 mV with -4 sigma of offset, and at 10 mV with +4 sigma
    # More current out of the gm stage leaves less for the CCO, so the IDAC must make it up.
    code_low = code_needed(currents, i150 + shifts["gm_low_a"] * 1e6)
    code_high = code_needed(currents, i150 + shifts["gm_high_a"] * 1e6)

    # Lag and gain at that code with the half cell on
    found = small_signal(folder, header, netlist, vdd, code)
    gain = found["ctrl_gain"] * abs(slope_per_volt) * 1e-3

    print(f"code = {code}")
    print(f"code_low = {code_low:.3f}")
    print(f"code_high = {code_high:.3f}")
    print(f"lsb_ua = {(currents[63] - currents[32]) / 31:.4f}")
    print(f"etf_dc_mv = {shifts['etf_dc_v'] * 1e3:.4f}")
    print(f"i150_ua = {i150:.4f}")
    print(f"kcco_mhz_per_ua = {kcco:.4f}")
    for name in OPERATING_POINT:
        print(f"{name} = {found[name]:.5g}")
    print(f"gain_mhz_per_mv = {gain:.4f}")
    print(f"steps_times_gain = {capture.STEPS * gain:.3f}")
    print(f"lag_deg = {found['lag_deg']:.5f}")


if __name__ == "__main__":
    main()
