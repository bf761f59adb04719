"""Whole-circuit bench figures on synthetic runs."""

import importlib.util
import pathlib

import numpy as np
import pytest

from ola import bench, measure, raw, whole
from tests.test_raw import write_binary

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8
RAMP = 0.1e-9
T = bench.CLOCK_PERIOD


class Waves:
    """Piecewise-linear waveforms written as one ngspice raw file."""

    def __init__(self, stop):
        self.stop = stop
        self.signals = {}

    def analog(self, name, points):
        times, values = zip(*points)
        self.signals[name] = (np.array(times, dtype=float), np.array(values, dtype=float))

    def logic(self, name, changes, initial=0):
        """Logic levels from (time, level) changes, each a short linear ramp."""
        times, values, level = [0.0], [initial * VDD], initial
        for at, new in sorted(changes):
            if new != level:
                times += [at - RAMP / 2, at + RAMP / 2]
                values += [level * VDD, new * VDD]
                level = new
        times.append(self.stop)
        values.append(level * VDD)
        self.analog(name, zip(times, values))

    def pulses(self, name, spans):
        self.logic(name, [(start, 1) for start, _ in spans] + [(stop, 0) for _, stop in spans])

    def clock(self, name, rises):
        """Square wave rising at the times given and falling halfway between them."""
        rises = np.asarray(rises, dtype=float)
        falls = 0.5 * (rises[:-1] + rises[1:])
        self.logic(name, [(at, 1) for at in rises] + [(at, 0) for at in falls])

    def bus(self, prefix, bits, changes, initial=0):
        for index in range(bits):
            self.logic(f"v({prefix}{index})", [(at, (value >> index) & 1) for at, value in changes],
                       (initial >> index) & 1)

    def write(self, path, stop=None, leave=()):
        stop = self.stop if stop is None else stop
        names = [name for name in self.signals if name not in leave]
        time = np.unique(np.concatenate([self.signals[name][0] for name in names] + [np.linspace(0.0, stop, 101)]))
        time = time[(time >= 0.0) & (time <= stop)]
        columns = [time] + [np.interp(time, *self.signals[name]) for name in names]
        write_binary(path, ["time"] + names, np.column_stack(columns))
        return path


def edge_times(start, stop, frequency):
    """Rising edges from start, each period set by the frequency at the edge before it."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1.0 / frequency(edges[-1]))
    return np.array(edges)


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_top(path):
    """Analyse a synthetic run whose counter probes carry the transistor counter's names."""
    top = load("top")
    return top.analyse(path, top.TRANSISTOR)


# Build a synthetic top bench run
# Half comes on at 100 clocks, after a 64-clock enable pulse of the search. Each window runs
# from the strobe 4 clocks after the enable rises to the strobe 4 clocks after it falls. The
# windows hold 142 and 118 clocks of upward direction out of 256, at 150 MHz from the first
# window on, so their resolved totals are +56 and -40. The counter's count enable stays high one
# clock longer in the first window and rises one clock late in the second (direction down both
# times), so the counted totals are 54 and -38. The counter's word reads 55 and -43. Every
# change reads one capture code, so the captured totals equal the words, and the totals resolved
# over the counted edges equal the counted ones.

SEARCH_END = 100 * T
WINDOWS = [(150 * T, 406 * T), (450 * T, 706 * T)]
UPWARD_CLOCKS = (35.5, 29.5)
SYNC_DELAY = T / 4 + 1.5e-9
TOTALS = (55, -43)
WINDOW_CURRENTS = (-0.2e-3, -0.3e-3)
TOP_STOP = 745 * T
CAPTURE_LEVELS = {**{f"b{bank}_p{phase}": level for bank in range(4) for phase, level in ((1, 0), (3, 1), (5, 0))},
                  "tr": 0, "tf": 0, "parity": 1}

TOP_LINES = [
    "search_code = 29",
    "trim_error = 0",
    "cco_mhz = 153.0000",
    "cco_error_pct = 2.0000",
    "total_22 = 55",
    "total_67 = -43",
    "sign_errors = 0",
    "total_difference = 98",
    "resolved_22 = 56.0000",
    "resolved_67 = -40.0000",
    "resolved_difference = 96.0000",
    "counted_22 = 54",
    "counted_67 = -38",
    "count_errors = 5",
    "analog_power_mw = 0.45000",
    "captured_22 = 55.0000",
    "captured_67 = -43.0000",
    "edge_resolved_22 = 54.0000",
    "edge_resolved_67 = -38.0000",
    "capture_offset_cycles = -0.3217",
    "capture_spread_steps = 0.000",
    "capture_error_steps = 60.000",
]


def top_waves(enable=None, strobes=None):
    waves = Waves(TOP_STOP)
    first = WINDOWS[0][0]
    waves.analog("v(vdda)", [(0.0, VDD), (TOP_STOP, VDD)])

    # Lower the supply current while counting
    current = [(0.0, -5e-3)]
    for (start, stop), amps in zip(WINDOWS, WINDOW_CURRENTS):
        current += [(start - 5 * T, -5e-3), (start - 5 * T + 1e-9, amps),
                    (stop + 5 * T, amps), (stop + 5 * T + 1e-9, -5e-3)]
    current.append((TOP_STOP, -5e-3))
    waves.analog("i(vdda)", current)

    # Run the CCO at 153 MHz up to the first window, then at 150 MHz, two edges per clock
    before = first - np.arange(int((first - 5e-9) * 153e6), -1, -1) / 153e6
    after = first + np.arange(1, int((TOP_STOP - first) / (T / 2))) * (T / 2)
    cco = np.concatenate([before, after])
    waves.clock("v(xro.clk)", cco)
    waves.clock("v(xro.xcounter.cclk)", cco + 0.2e-9)

    # Drive the enable, the strobes that start and stop each count, and the count enable
    spans = [(20 * T, 84 * T)] + [(start - 4 * T, stop - 4 * T) for start, stop in WINDOWS] + [(730 * T, 735 * T)]
    waves.pulses("v(en)", spans if enable is None else enable)
    if strobes is None:
        strobes = [24 * T, 88 * T] + [at for window in WINDOWS for at in window] + [734 * T]
    waves.pulses("v(strobe)", [(at, at + 3 * T) for at in strobes])
    sync_spans = [(24 * T, 88 * T), (WINDOWS[0][0], WINDOWS[0][1] + T),
                  (WINDOWS[1][0] + T, WINDOWS[1][1]), (734 * T, 738 * T)]
    waves.pulses("v(xro.xcounter.ce)", [(start + SYNC_DELAY, stop + SYNC_DELAY) for start, stop in sync_spans])
    upward = [(start + (64 * frame + 10) * T, start + (64 * frame + 10 + clocks) * T)
              for (start, _), clocks in zip(WINDOWS, UPWARD_CLOCKS) for frame in range(4)]
    waves.pulses("v(up)", upward)
    waves.pulses("v(xro.xcounter.up_s)", [(start + SYNC_DELAY, stop + SYNC_DELAY) for start, stop in upward])
    waves.pulses("v(up_s1)", [(start + T / 4, stop + T / 4) for start, stop in upward])

    # Hold the capture at sector 4 in every bank with the rising-edge toggle low, which decodes
    # to -7/24 cycle at every change
    for name, level in CAPTURE_LEVELS.items():
        waves.logic(f"v({name})", [], initial=level)

    # Set the search result, then clear the counter at each window and hold its total after it
    waves.logic("v(half)", [(SEARCH_END, 1)])
    waves.logic("v(trim_error)", [(95 * T, 0)], initial=1)
    waves.bus("idac", 6, [(SEARCH_END - 5 * T, 29)], initial=32)
    words = []
    for (start, stop), total in zip(WINDOWS, TOTALS):
        words += [(start + 3 * T, 0), (stop + 3 * T, total % 256)]
    waves.bus("w", 8, words, initial=100)
    return waves


@pytest.fixture(scope="module")
def top_raw(tmp_path_factory):
    return top_waves().write(tmp_path_factory.mktemp("top") / "top.raw")


@pytest.fixture(scope="module")
def top_run(top_raw):
    return whole.Run(top_raw)


def test_top_prints_figures(top_raw, capsys):
    print("top bench figures from a synthetic run")
    capsys.readouterr()
    run_top(top_raw)
    assert capsys.readouterr().out.splitlines() == TOP_LINES


def test_top_undecoded_capture_leaves_captured_figures_out(tmp_path, capsys):
    waves = top_waves()
    waves.logic("v(b2_p3)", [], initial=0)
    path = waves.write(tmp_path / "top.raw")
    capsys.readouterr()
    run_top(path)
    lines = capsys.readouterr().out.splitlines()
    assert "capture not measured: bank 2 holds (0, 0, 0) for ph1, ph3, ph5, which is no sector" in lines
    assert not any(line.startswith("captured_") or line.startswith("capture_error") for line in lines)
    assert "total_22 = 55" in lines


def test_windows_follow_search_end(top_run):
    windows = bench.counting_windows(top_run, top_run.only_edge("v(half)"), 2, strobe="v(strobe)")
    assert np.allclose(windows, WINDOWS, rtol=0, atol=1e-12)
    bench.check_windows(windows)

    # Take the enable's own edges without the strobes
    enables = bench.counting_windows(top_run, top_run.only_edge("v(half)"), 2)
    assert np.allclose(enables, [(start - 4 * T, stop - 4 * T) for start, stop in WINDOWS], rtol=0, atol=1e-12)

    # Count the search's own enable pulse when no search end is given
    early = bench.counting_windows(top_run, 0.0, 2, strobe="v(strobe)")
    assert early[0] == pytest.approx((24 * T, 88 * T), abs=1e-12)
    with pytest.raises(measure.MeasureError, match="counting window of 64.00 clocks, not 256"):
        bench.check_windows(early)


def test_window_lengths():
    bench.check_windows([(0.0, 256.4 * T), (1e-6, 1e-6 + 255.6 * T)])
    with pytest.raises(measure.MeasureError, match="counting window of 256.60 clocks, not 256"):
        bench.check_windows([(0.0, 256 * T), (1e-6, 1e-6 + 256.6 * T)])
    with pytest.raises(measure.MeasureError, match="counting window of 128.00 clocks, not 256"):
        bench.check_windows([(0.0, 128 * T)])
    bench.check_windows([(0.0, 128 * T)], clocks=128)
    with pytest.raises(measure.MeasureError, match="no counting windows"):
        bench.check_windows([])


def test_strobe_missing_from_a_window_fails(tmp_path):
    waves = top_waves()
    waves.pulses("v(strobe)", [(24 * T, 27 * T), (88 * T, 91 * T), (WINDOWS[0][0], WINDOWS[0][0] + 3 * T)])
    path = waves.write(tmp_path / "top.raw")
    with pytest.raises(measure.MeasureError, match="no strobe inside the enable from 1.9467 us or after it ends"):
        bench.counting_windows(whole.Run(path), SEARCH_END, 2, strobe="v(strobe)")
    with pytest.raises(SystemExit, match="no strobe inside the enable"):
        run_top(path)


def window_totals(run):
    return [bench.window_total(run, start, stop, bits=8, prefix="w", enable="v(xro.xcounter.ce)")
            for start, stop in WINDOWS]


def test_window_totals(top_run):
    first, second = window_totals(top_run)
    assert (first.total, first.counted) == (55, 54)
    assert (second.total, second.counted) == (-43, -38)
    assert first.resolved == pytest.approx(56.0, abs=1e-6)
    assert second.resolved == pytest.approx(-40.0, abs=1e-6)


def test_counter_word_width(top_run):
    read_at = WINDOWS[1][1] + 20 * T
    assert bench.counter_total(top_run, read_at, bits=8, prefix="w") == -43
    assert bench.counter_total(top_run, read_at, bits=6, prefix="w") == 21
    assert bench.counter_total(top_run, WINDOWS[0][1] + 20 * T, bits=8, prefix="w") == 55


def test_trim_before_counting(top_run):
    first = WINDOWS[0][0]
    trim = bench.trim_state(top_run, first, first - 128 * T, first, "v(xro.clk)")
    assert trim.frequency == pytest.approx(153e6, rel=1e-9)
    assert (trim.code, trim.trim_error) == (29, 0)
    assert bench.flag_at(top_run, "v(trim_error)", 90 * T) == 1
    assert bench.code_at(top_run, 90 * T) == 32


def test_mean_power(top_run):
    assert bench.mean_power(top_run, WINDOWS) == pytest.approx(0.45e-3, rel=1e-9)
    assert bench.mean_power(top_run, WINDOWS[:1]) == pytest.approx(0.36e-3, rel=1e-9)
    assert bench.mean_power(top_run, WINDOWS[1:]) == pytest.approx(0.54e-3, rel=1e-9)
    assert bench.mean_power(top_run, [(10 * T, 20 * T)]) == pytest.approx(9e-3, rel=1e-9)


def test_mean_power_needs_windows(top_run):
    with pytest.raises(measure.MeasureError, match="no windows to take power over"):
        bench.mean_power(top_run, [])
    with pytest.raises(measure.MeasureError, match="fewer than two time points"):
        bench.mean_power(top_run, [(30.1 * T, 30.1 * T + 1e-12)])
    with pytest.raises(measure.MeasureError, match="the run ends at .* before the end of a power window"):
        bench.mean_power(top_run, [(700 * T, 800 * T)])


def test_sign_errors():
    assert bench.sign_errors([55, -42], (1, -1)) == 0
    assert bench.sign_errors([-55, -42], (1, -1)) == 1
    assert bench.sign_errors([55, 42], (1, -1)) == 1
    assert bench.sign_errors([-55, 42], (1, -1)) == 2
    assert bench.sign_errors([0, -42], (1, -1)) == 1
    assert bench.sign_errors([55, 0], (1, -1)) == 1
    assert bench.sign_errors([55, -42], (-1, 1)) == 2
    with pytest.raises(measure.MeasureError, match="0 totals for 2 expected signs"):
        bench.sign_errors([], (1, -1))
    with pytest.raises(measure.MeasureError, match="0 totals for 0 expected signs"):
        bench.sign_errors([], ())
    with pytest.raises(measure.MeasureError, match="1 totals for 2 expected signs"):
        bench.sign_errors([55], (1, -1))


def test_count_errors_take_the_worst():
    assert bench.count_errors([55, -43], [54, -38]) == 5
    assert bench.count_errors([-43, 55], [-38, 54]) == 5
    assert bench.count_errors([55, -43], [52, -42]) == 3
    assert bench.count_errors([-43, 55], [-42, 52]) == 3
    assert bench.count_errors([10, 10], [13, 9]) == 3
    assert bench.count_errors([10, 10], [9, 13]) == 3
    with pytest.raises(measure.MeasureError, match="0 counter totals for 0 counted totals"):
        bench.count_errors([], [])
    with pytest.raises(measure.MeasureError, match="2 counter totals for 1 counted totals"):
        bench.count_errors([1, 2], [1])


def test_error_pct_and_bits():
    assert bench.error_pct(153e6) == pytest.approx(2.0)
    assert bench.error_pct(147e6) == pytest.approx(-2.0)
    assert bench.error_pct(300e6) == pytest.approx(100.0)
    assert bench.bit_names("q", 3) == ["v(q0)", "v(q1)", "v(q2)"]


def test_top_missing_vector_fails(tmp_path):
    path = top_waves().write(tmp_path / "top.raw", leave=("v(en)",))
    with pytest.raises(raw.RawError, match=r"vector v\(en\) is not in the raw file"):
        bench.counting_windows(whole.Run(path), SEARCH_END, 2)
    with pytest.raises(SystemExit, match=r"vector v\(en\) is not in the raw file"):
        run_top(path)


def test_top_without_windows_fails(tmp_path):
    path = top_waves(enable=[(20 * T, 84 * T)]).write(tmp_path / "top.raw")
    with pytest.raises(measure.MeasureError, match="expected 2 counting windows, found 0 starts and 0 ends"):
        bench.counting_windows(whole.Run(path), SEARCH_END, 2)
    with pytest.raises(SystemExit, match="expected 2 counting windows, found 0 starts and 0 ends"):
        run_top(path)


def test_top_one_window_fails(tmp_path):
    path = top_waves(enable=[(20 * T, 84 * T), WINDOWS[0]]).write(tmp_path / "top.raw")
    with pytest.raises(SystemExit, match="expected 2 counting windows, found 1 starts and 1 ends"):
        run_top(path)


def test_enable_high_at_search_end_fails(tmp_path):
    path = top_waves(enable=[(90 * T, 120 * T)] + WINDOWS).write(tmp_path / "top.raw")
    with pytest.raises(measure.MeasureError, match=r"v\(en\) falls at 1.6000 us before it rises at 2.0000 us"):
        bench.counting_windows(whole.Run(path), SEARCH_END, 2)


def test_top_window_of_wrong_length_fails(tmp_path):
    strobes = [24 * T, 88 * T, *WINDOWS[0], WINDOWS[1][0], WINDOWS[1][1] - 2 * T, 734 * T]
    path = top_waves(strobes=strobes).write(tmp_path / "top.raw")
    with pytest.raises(SystemExit, match="counting window of 254.00 clocks, not 256"):
        run_top(path)


def test_undecided_counter_bit_fails(tmp_path):
    waves = top_waves()
    waves.analog("v(w3)", [(0.0, 0.9), (TOP_STOP, 0.9)])
    path = waves.write(tmp_path / "top.raw")
    with pytest.raises(measure.MeasureError, match="undecided logic level 0.900 V"):
        window_totals(whole.Run(path))
    with pytest.raises(SystemExit, match="undecided logic level"):
        run_top(path)


def test_top_run_ending_early_fails(tmp_path):
    path = top_waves().write(tmp_path / "top.raw", stop=WINDOWS[1][1] + 10 * T)
    run = whole.Run(path)
    bench.window_total(run, *WINDOWS[0], bits=8, prefix="w", enable="v(xro.xcounter.ce)")
    with pytest.raises(measure.MeasureError, match="the run ends at 9.5467 us, before the counter is read at 9.6800 us"):
        bench.window_total(run, *WINDOWS[1], bits=8, prefix="w", enable="v(xro.xcounter.ce)")
    with pytest.raises(SystemExit, match="before the counter is read"):
        run_top(path)


# Build a synthetic search bench run
# Half comes on at 50 clocks, so the frame after the search runs from 66 to 130 clocks. The
# CCO runs at 153 MHz from 50 ns before that frame to 50 ns after it, and at 140 MHz elsewhere.

FRAME = (66 * T, 130 * T)
SEARCH_STOP = 160 * T


def search_waves():
    waves = Waves(SEARCH_STOP)
    waves.analog("v(vdda)", [(0.0, VDD), (SEARCH_STOP, VDD)])

    def cco(at):
        return 153e6 if FRAME[0] - 50e-9 <= at <= FRAME[1] + 50e-9 else 140e6

    waves.clock("v(cco)", edge_times(2e-9, SEARCH_STOP - 2e-9, cco))
    waves.logic("v(half)", [(50 * T, 1)])
    waves.logic("v(trim_error)", [(60 * T, 1)])
    waves.bus("idac", 6, [(40 * T, 41)], initial=63)
    return waves


def test_search_frame_and_figures(tmp_path, monkeypatch, capsys):
    print("search post figures from a synthetic run")
    waves = search_waves()
    run = whole.Run(waves.write(tmp_path / "search.raw"))
    start, stop = bench.search_frame(run)
    assert (start, stop) == (pytest.approx(FRAME[0], abs=1e-12), pytest.approx(FRAME[1], abs=1e-12))
    trim = bench.trim_state(run, stop, start, stop, "v(cco)")
    assert trim.frequency == pytest.approx(153e6, rel=1e-9)
    assert (trim.code, trim.trim_error) == (41, 1)

    # Check the post's printed lines
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    load("search_post").main()
    assert capsys.readouterr().out.splitlines() == [
        "cco_mhz = 153.0000",
        "cco_error_pct = 2.0000",
        "code = 41",
        "trim_error = 1",
    ]


def test_search_run_ending_early_fails(tmp_path, monkeypatch):
    path = search_waves().write(tmp_path / "search.raw", stop=120 * T)
    with pytest.raises(measure.MeasureError, match="the run ends at 1.6000 us, before the frame after the search at 1.7333 us"):
        bench.search_frame(whole.Run(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="before the frame after the search"):
        load("search_post").main()


def test_search_without_half_fails(tmp_path, monkeypatch):
    waves = search_waves()
    waves.logic("v(half)", [])
    waves.write(tmp_path / "search.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=r"expected one rising edge of v\(half\), found 0"):
        load("search_post").main()


def test_search_missing_code_bit_fails(tmp_path, monkeypatch):
    search_waves().write(tmp_path / "search.raw", leave=("v(idac5)",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=r"vector v\(idac5\) is not in the raw file"):
        load("search_post").main()


# Build a synthetic forced-fast search run
# Six trials come 50 clocks apart from 40 clocks, each started by a strobe and stopped by one
# 32 clocks later. The word holds each trial's count from 6 to 18 clocks after its stopping
# strobe and 17 otherwise, and reads 200 around the starting strobes. The CCO runs at 250 MHz
# over the first trial and 100 MHz elsewhere. Half comes on 20 clocks after the last strobe,
# code and trim_error 10 ns later.

STARTS = [(40 + 50 * index) * T for index in range(6)]
STROBES = sorted(STARTS + [at + 32 * T for at in STARTS])
FAST_STOP = 380 * T


def fast_waves(counts, strobes=STROBES):
    waves = Waves(FAST_STOP)
    waves.analog("v(vdda)", [(0.0, VDD), (FAST_STOP, VDD)])
    waves.pulses("v(strobe)", [(at, at + 3 * T) for at in strobes])
    changes = []
    for start, count in zip(STARTS, counts):
        stop = start + 32 * T
        changes += [(start + 6 * T, 200), (start + 18 * T, 17), (stop + 6 * T, count), (stop + 18 * T, 17)]
    waves.bus("w", 8, changes, initial=17)

    def cco(at):
        return 250e6 if STARTS[0] - 450e-9 <= at <= STARTS[0] + 10e-9 else 100e6

    waves.clock("v(xro.clk)", edge_times(2e-9, FAST_STOP - 2e-9, cco))
    half = STROBES[-1] + 20 * T
    waves.logic("v(half)", [(half, 1)])
    waves.logic("v(trim_error)", [(half + 10e-9, 1)])
    waves.bus("idac", 6, [(half + 10e-9, 6)], initial=63)
    return waves


@pytest.mark.parametrize("counts", [[45, 127, 3, 90, 0, 64], [64, 0, 90, 3, 127, 45]])
def test_fast_search_figures(tmp_path, monkeypatch, capsys, counts):
    print(f"forced-fast search post figures, counts {counts}")
    run = whole.Run(fast_waves(counts).write(tmp_path / "search_fast.raw"))
    strobes, found = bench.strobe_counts(run, 12, bits=8, prefix="w", delay=12 * T)
    assert np.allclose(strobes, STROBES, rtol=0, atol=1e-12)
    assert found[1::2] == counts
    assert found[0::2] == [200] * 6
    assert bench.frequency(run, "v(xro.clk)", strobes[0] - 400e-9, strobes[0] - 20e-9) == pytest.approx(250e6, rel=1e-9)

    # Check the post's printed lines
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    load("search_fast_post").main()
    assert capsys.readouterr().out.splitlines() == [
        "counts at the strobes: " + " ".join(str(count) for count in counts),
        "first_trial_mhz = 250.00",
        "largest_count = 127",
        "smallest_count = 0",
        "code = 6",
        "trim_error = 1",
    ]


def test_fast_search_missing_strobe_fails(tmp_path, monkeypatch):
    path = fast_waves([1, 2, 3, 4, 5, 6], strobes=STROBES[:11]).write(tmp_path / "search_fast.raw")
    with pytest.raises(measure.MeasureError, match="expected 12 search strobes, found 11"):
        bench.strobe_counts(whole.Run(path), 12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="expected 12 search strobes, found 11"):
        load("search_fast_post").main()


def test_fast_search_word_read_after_the_run_fails(tmp_path):
    path = fast_waves([1, 2, 3, 4, 5, 6]).write(tmp_path / "search_fast.raw", stop=STROBES[-1] + 5 * T)
    with pytest.raises(measure.MeasureError, match="before a word after its strobe is read"):
        bench.strobe_counts(whole.Run(path), 12, bits=8, prefix="w", delay=12 * T)


def test_fast_search_counter_word_width(tmp_path):
    run = whole.Run(fast_waves([45, 127, 3, 90, 0, 64]).write(tmp_path / "search_fast.raw"))
    assert bench.strobe_counts(run, 12, bits=6, prefix="w", delay=12 * T)[1][1::2] == [45, 63, 3, 26, 0, 0]
    assert bench.strobe_counts(run, 12, bits=8, prefix="w", delay=2 * T)[1] == [17] * 12


# Captured totals against the waveform

CAPTURE_PERIOD = 1.0 / 150e6
CAPTURE_STOP = 400 * CAPTURE_PERIOD
CAPTURE_CHANGES = [(40.25, 1), (90.5, 0), (140.75, 1), (190.1, 0)]


def capture_waves():
    """Clock at 150 MHz from t = 0, direction changes at fractional cycles, synchroniser two edges on."""
    waves = Waves(CAPTURE_STOP)
    waves.analog("v(vdda)", [(0.0, VDD), (CAPTURE_STOP, VDD)])
    waves.clock("v(xro.xcounter.cclk)", np.arange(400) * CAPTURE_PERIOD)
    waves.logic("v(up)", [(cycles * CAPTURE_PERIOD, level) for cycles, level in CAPTURE_CHANGES])

    # Turn the synchroniser 0.3 ns after the second edge that follows each change
    waves.logic("v(xro.xcounter.up_s1)",
                [((np.floor(cycles) + 2) * CAPTURE_PERIOD + 0.3e-9, level) for cycles, level in CAPTURE_CHANGES])
    waves.logic("v(xro.xcounter.ce)", [(20.3 * CAPTURE_PERIOD, 1), (250.3 * CAPTURE_PERIOD, 0)])
    return waves


@pytest.fixture(scope="module")
def capture_run(tmp_path_factory):
    return whole.Run(capture_waves().write(tmp_path_factory.mktemp("capture") / "capture.raw"))


def test_direction_changes(capture_run):
    changes = bench.direction_changes(capture_run, 0.0, CAPTURE_STOP)
    assert [round(change.time / CAPTURE_PERIOD, 3) for change in changes] == [40.25, 90.5, 140.75, 190.1]
    assert [change.old_sign for change in changes] == [-1, 1, -1, 1]


def test_direction_changes_need_one(capture_run):
    with pytest.raises(measure.MeasureError, match="no change of v\\(up\\)"):
        bench.direction_changes(capture_run, 0.0, 30 * CAPTURE_PERIOD)


def test_catching_fractions(capture_run):
    changes = bench.direction_changes(capture_run, 0.0, CAPTURE_STOP)
    fractions = bench.catching_fractions(capture_run, changes)
    assert fractions == pytest.approx([1.75, 1.5, 1.25, 1.9], abs=2e-3)


def test_catching_fraction_needs_the_synchroniser(capture_run):
    late = [bench.Change(300.2 * CAPTURE_PERIOD, 1)]
    with pytest.raises(measure.MeasureError, match="never takes the change"):
        bench.catching_fractions(capture_run, late)


def test_edge_resolved_total(capture_run):
    # Edges 21 to 250 count, so the span runs from edge 20 to edge 250 in cycles.
    changes = bench.direction_changes(capture_run, 0.0, CAPTURE_STOP)
    total = bench.edge_resolved_total(capture_run, changes, 0.0, CAPTURE_STOP)
    expected = -(40.25 - 20) + (90.5 - 40.25) - (140.75 - 90.5) + (190.1 - 140.75) - (250 - 190.1)
    assert total == pytest.approx(expected, abs=5e-3)


def test_edge_resolved_total_needs_changes_inside(capture_run):
    outside = [bench.Change(300.2 * CAPTURE_PERIOD, 1)]
    with pytest.raises(measure.MeasureError, match="fall outside the counted edges"):
        bench.edge_resolved_total(capture_run, outside, 0.0, CAPTURE_STOP)


def test_captured_total():
    changes = [bench.Change(1e-6, -1), bench.Change(2e-6, 1)]
    assert bench.captured_total(10, changes, [1.25, 1.5]) == pytest.approx(10 + 2.5 - 3.0)
    assert bench.captured_total(10, changes[::-1], [1.25, 1.5]) == pytest.approx(10 - 2.5 + 3.0)
    with pytest.raises(measure.MeasureError, match="1 captured fractions for 2 changes"):
        bench.captured_total(10, changes, [1.25])
