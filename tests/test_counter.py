"""Counter bench figures on synthetic runs."""

import numpy as np
import pytest

from ola import counter, measure, whole
from tests.test_bench import VDD, Waves, edge_times, load

# Build a synthetic counter run
# The reset is released at 10 ns. The clock leaf rises every 12.5 ns (80 MHz) from 20 to 220 ns
# and every 4 ns (250 MHz) after that. Each strobe is caught on the first edge after it, the
# word is taken at the falling edge after the third, and run follows the enable at that edge.
# The start strobe at 25 ns loads run at the edge at 57.5 ns, so the count starts with the edge
# at 70 ns, and the stop strobe at 470 ns clears run at the edge at 480 ns. Skip changes at 250
# and 290 ns mask the edges at 260 and 300 ns. The direction turns down from the edge at 340 ns,
# so 42 edges are counted up less 2 masked, then 36 down, for a total of 4.

STOP = 500e-9
RELEASE = 10e-9
DELAY = 0.2e-9
STROBE_WIDTH = 10e-9
STROBES = [25e-9, 100e-9, 230e-9, 270e-9, 310e-9, 350e-9, 390e-9, 470e-9]
SKIPS = [250e-9, 290e-9]
DOWN = 330e-9
WORDS = [0, 6, 18, 27, 36, 34, 24, 4]


def two_rates(at):
    return 80e6 if at < 219e-9 else 250e6


def counter_waves(frequency=two_rates, drop=None, masked=1, late=(), upward_only=False, skips=SKIPS):
    """A counter run on the given clock, with optional faults.

    drop is the number of the counted edge that the counter misses, masked the edges that each
    skip change masks, late the words taken one edge late, and upward_only a counter that
    ignores its direction.
    """
    waves = Waves(STOP)
    waves.analog("v(vdd)", [(0.0, VDD), (STOP, VDD)])
    edges = edge_times(20e-9, STOP - 5e-9, frequency)
    waves.clock("v(xdut.cclk)", edges)
    waves.clock("v(clk)", edges - 0.4e-9)
    waves.logic("v(rst_n)", [(RELEASE, 1)])
    waves.pulses("v(strobe)", [(at, at + STROBE_WIDTH) for at in STROBES])
    waves.logic("v(skip)", [(at, index % 2 == 0) for index, at in enumerate(skips)])

    def after(at, later=0):
        return int(np.nonzero(edges > at)[0][0]) + later

    def falling(index):
        return 0.5 * (edges[index] + edges[index + 1])

    # Catch each strobe, load run at the third edge and take the word at the falling edge after it
    waves.pulses("v(xdut.strobe_s1)", [(edges[after(at)] + DELAY, edges[after(at + STROBE_WIDTH)] + DELAY)
                                       for at in STROBES])
    loads = [after(at, 2) for at in STROBES]
    takes = [index + (number in late) for number, index in enumerate(loads)]
    waves.pulses("v(xdut.wclk)", [(falling(index), edges[index + 1]) for index in takes])
    run = (edges[loads[0]] + DELAY, edges[loads[-1]] + DELAY)
    waves.pulses("v(xdut.run)", [run])

    # Synchronise the direction and mask the edges after each skip change
    turn = after(DOWN, 1)
    waves.logic("v(xdut.up_s)", [(edges[turn] + DELAY, 0)], initial=1)
    enable = [run]
    for at in skips if masked else []:
        first = after(at, 1)
        start, stop = enable.pop()
        enable += [(start, edges[first] + DELAY), (edges[first + masked] + DELAY, stop)]
    waves.pulses("v(xdut.ce)", enable)

    # Count each edge at which ce was high
    count, counted, changes = 0, 0, []
    for index in range(1, edges.size):
        middle = 0.5 * (edges[index - 1] + edges[index])
        if any(start < middle < stop for start, stop in enable):
            counted += 1
            if counted != drop:
                count += 1 if (upward_only or index <= turn) else -1
                changes.append((edges[index] + DELAY, count % 256))
    waves.bus("q", 8, changes)

    # Latch the count at each taking edge over a word left from an earlier count
    def count_at(at):
        held = [value for when, value in changes if when < at]
        return held[-1] if held else 0

    waves.bus("w", 8, [(falling(index) + DELAY, count_at(falling(index))) for index in takes], initial=77)
    return waves


def figures(lines):
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def analyse(tmp_path, capsys, waves, **write):
    path = waves.write(tmp_path / "counter.raw", **write)
    capsys.readouterr()
    load("counter_post").analyse(path)
    return figures(capsys.readouterr().out.splitlines())


@pytest.fixture
def good_run(tmp_path):
    return whole.Run(counter_waves().write(tmp_path / "counter.raw"), supply="v(vdd)")


# Test the measurements

def test_frequency_range_of_two_rates():
    print("frequency range of a clock at 100 and 250 MHz")
    edges = np.concatenate([np.arange(0, 20) * 10e-9, 190e-9 + np.arange(1, 40) * 4e-9])
    low, high = measure.frequency_range(edges, 0.0, 1e-6)
    assert low == pytest.approx(100e6)
    assert high == pytest.approx(250e6)
    low, high = measure.frequency_range(edges, 200e-9, 1e-6)
    assert low == pytest.approx(250e6)
    with pytest.raises(measure.MeasureError, match="fewer than two edges"):
        measure.frequency_range(edges, 0.5e-6, 1e-6)


def test_one_event_each():
    print("one event after each time")
    found = measure.one_event_each([1.0, 5.0, 9.0], [0.5, 2.0, 6.5, 9.5], 12.0)
    assert list(found) == [2.0, 6.5, 9.5]
    with pytest.raises(measure.MeasureError, match="0 events"):
        measure.one_event_each([1.0, 5.0], [2.0], 12.0)
    with pytest.raises(measure.MeasureError, match="2 events"):
        measure.one_event_each([1.0, 5.0], [2.0, 3.0, 6.0], 12.0)
    with pytest.raises(measure.MeasureError, match="times must increase"):
        measure.one_event_each([5.0, 1.0], [2.0, 6.0], 12.0)


def test_wrapped_difference():
    print("differences of 8-bit words")
    assert measure.wrapped(3, 8) == 3
    assert measure.wrapped(255, 8) == -1
    assert measure.wrapped(-3, 8) == -3
    assert measure.wrapped(300, 8) == 44
    assert measure.wrapped(128, 8) == -128
    assert measure.wrapped(4 - 76, 8) == -72


def test_taking_edges_and_lateness(good_run):
    print("taking edges and their lateness on a synthetic run")
    strobes, takes = counter.taking_edges(good_run, len(STROBES))
    assert np.allclose(strobes, STROBES, rtol=0, atol=0.1e-9)
    assert takes[0] == pytest.approx(63.75e-9, abs=0.1e-9)
    assert takes[2] == pytest.approx(242e-9, abs=0.1e-9)
    assert takes[-1] == pytest.approx(482e-9, abs=0.1e-9)
    assert counter.lateness(good_run, strobes, takes) == [0] * len(STROBES)
    with pytest.raises(measure.MeasureError, match="expected 7 strobes after the last reset, found 8"):
        counter.taking_edges(good_run, 7)


def test_counts_on_two_rates(good_run):
    print("signed and gated edge counts on a synthetic run")
    start, stop = 63.75e-9, 482e-9
    assert counter.last_release(good_run) == pytest.approx(RELEASE, abs=0.1e-9)
    assert counter.signed_edges(good_run, start, stop, "v(xdut.run)") == 42 - 36
    assert counter.signed_edges(good_run, RELEASE, STOP, "v(xdut.ce)") == 4
    assert counter.signed_edges(good_run, RELEASE, 322e-9, "v(xdut.ce)") == 36
    assert counter.skip_changes(good_run, start, stop) == (2, 2)
    assert counter.run_total(good_run, start, stop) == 4


def test_skip_sign_follows_direction(tmp_path):
    print("skip changes while counting down")
    run = whole.Run(counter_waves(skips=[350e-9, 410e-9]).write(tmp_path / "counter.raw"), supply="v(vdd)")
    assert counter.skip_changes(run, 63.75e-9, 482e-9) == (2, -2)


# Test the post script

def test_good_counter(tmp_path, capsys):
    print("post figures of a good counter")
    path = counter_waves().write(tmp_path / "counter.raw")
    capsys.readouterr()
    load("counter_post").analyse(path)
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "taking edges (ns): 63.75 138.75 242.00 282.00 322.00 362.00 402.00 482.00",
        "clock_low_mhz = 80.00",
        "clock_high_mhz = 250.00",
        "total_count = 4",
        "counted_edges = 4",
        "count_edges_error = 0",
        "skip_changes = 2",
        "skip_error = 0",
        "words: " + " ".join(str(word) for word in WORDS),
        "late edges: 0 0 0 0 0 0 0 0",
        "first_word = 0",
        "word_error = 0",
    ]


def test_dropped_edge(tmp_path, capsys):
    print("post figures of a counter that drops the tenth counted edge")
    found = analyse(tmp_path, capsys, counter_waves(drop=10))
    assert found["total_count"] == 3
    assert found["counted_edges"] == 4
    assert found["count_edges_error"] == 1
    assert found["skip_error"] == 1
    assert found["word_error"] == 6


def test_direction_ignored(tmp_path, capsys):
    print("post figures of a counter that always counts up")
    found = analyse(tmp_path, capsys, counter_waves(upward_only=True))
    assert found["total_count"] == 76
    assert found["counted_edges"] == 4
    assert found["count_edges_error"] == 72
    assert found["skip_error"] == 72
    assert found["word_error"] == 12 + 32 + 72


def test_skip_masking_no_edge(tmp_path, capsys):
    print("post figures of a skip that masks no edge")
    found = analyse(tmp_path, capsys, counter_waves(masked=0))
    assert found["total_count"] == 6
    assert found["count_edges_error"] == 0
    assert found["skip_error"] == 2
    assert found["word_error"] == 0


def test_skip_masking_two_edges(tmp_path, capsys):
    print("post figures of a skip that masks two edges")
    found = analyse(tmp_path, capsys, counter_waves(masked=2))
    assert found["total_count"] == 2
    assert found["count_edges_error"] == 0
    assert found["skip_error"] == 2
    assert found["word_error"] == 0


def test_word_taken_late(tmp_path, capsys):
    print("post figures of a word taken one edge late")
    found = analyse(tmp_path, capsys, counter_waves(late={3}))
    assert found["count_edges_error"] == 0
    assert found["skip_error"] == 0
    assert found["first_word"] == 0
    assert found["word_error"] == 1


def test_first_word_taken_late(tmp_path, capsys):
    print("post figures of a starting word taken one edge late")
    found = analyse(tmp_path, capsys, counter_waves(late={0}))
    assert found["first_word"] == 1
    assert found["word_error"] == 1


def test_narrow_sweep_fails(tmp_path, capsys):
    print("a sweep from 100 MHz fails")
    waves = counter_waves(lambda at: 100e6 if at < 219e-9 else 250e6)
    with pytest.raises(SystemExit, match="from 100.0 to 250.0 MHz while counting, short of 90 to 240 MHz"):
        analyse(tmp_path, capsys, waves)
    waves = counter_waves(lambda at: 80e6 if at < 219e-9 else 200e6)
    with pytest.raises(SystemExit, match="from 80.0 to 200.0 MHz while counting, short of 90 to 240 MHz"):
        analyse(tmp_path, capsys, waves)


def test_missing_vector_fails(tmp_path, capsys):
    print("a raw file without ce fails")
    with pytest.raises(SystemExit, match=r"vector v\(xdut.ce\) is not in the raw file"):
        analyse(tmp_path, capsys, counter_waves(), leave=("v(xdut.ce)",))


def test_cut_short_raw_file_fails(tmp_path, capsys):
    print("a raw file cut short fails")
    path = counter_waves().write(tmp_path / "counter.raw")
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(SystemExit, match="data bytes, .* expected"):
        load("counter_post").analyse(path)


def test_undecided_word_bit_fails(tmp_path, capsys):
    print("a word bit at half the supply fails")
    waves = counter_waves()
    waves.analog("v(w3)", [(0.0, 0.9), (STOP, 0.9)])
    with pytest.raises(SystemExit, match="undecided logic level 0.900 V"):
        analyse(tmp_path, capsys, waves)


def test_missing_skips_fail(tmp_path, capsys):
    print("a run without skip changes fails")
    with pytest.raises(SystemExit, match="skip does not change during the count"):
        analyse(tmp_path, capsys, counter_waves(skips=[]))


def test_cut_short_run_fails(tmp_path, capsys):
    print("a run that stops before the stopping strobe fails")
    with pytest.raises(SystemExit, match="expected 8 strobes after the last reset, found 7"):
        analyse(tmp_path, capsys, counter_waves(), stop=440e-9)


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    print("post main reads counter.raw from SIGNOFF_DIR")
    counter_waves().write(tmp_path / "counter.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    load("counter_post").main()
    found = figures(capsys.readouterr().out.splitlines())
    assert (found["count_edges_error"], found["word_error"], found["skip_error"]) == (0, 0, 0)


def test_main_without_raw_file_fails(tmp_path, monkeypatch):
    print("post main without counter.raw or SIGNOFF_DIR fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="cannot read raw file .*counter.raw"):
        load("counter_post").main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        load("counter_post").main()
