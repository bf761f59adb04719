"""Figures of the whole-circuit benches."""

import collections
import contextlib

import numpy as np

from ola import measure, raw

CLOCK_PERIOD = 1.0 / 75e6
TARGET_HZ = 150e6
COUNTER_BITS = 8
CODE_BITS = 6
WINDOW_CLOCKS = 256

# Read the counter 20 clocks after a window closes, and count edges from 10 clocks before it opens
READ_AFTER_CLOCKS = 20
COUNT_BEFORE_CLOCKS = 10

Totals = collections.namedtuple("Totals", "total resolved counted")
Trim = collections.namedtuple("Trim", "frequency code trim_error")


@contextlib.contextmanager
def stopping():
    """Stop the bench with the message of a measurement that fails."""
    try:
        yield
    except (measure.MeasureError, raw.RawError) as error:
        raise SystemExit(str(error)) from error


def bit_names(prefix, bits):
    """Saved vectors of a bus, least significant first."""
    return [f"v({prefix}{index})" for index in range(bits)]


def require_run_until(run, at, what):
    """Fail when the run stops before a time that a figure needs."""
    if at > run.time[-1]:
        raise measure.MeasureError(
            f"the run ends at {run.time[-1] * 1e6:.4f} us, before {what} at {at * 1e6:.4f} us")


def code_at(run, at, bits=CODE_BITS, prefix="idac"):
    return run.word(bit_names(prefix, bits), at)


def flag_at(run, name, at):
    return int(run.levels(name, [at])[0])


def frequency(run, cco, start, stop):
    """Mean frequency of a CCO signal between two times."""
    return measure.mean_frequency(run.edges(cco), start, stop)


def error_pct(value, target=TARGET_HZ):
    return 100.0 * (value / target - 1.0)


def trim_state(run, at, start, stop, cco):
    """CCO frequency between two times, and the search code and trim_error at one time."""
    require_run_until(run, at, "the search result is read")
    return Trim(frequency(run, cco, start, stop), code_at(run, at), flag_at(run, "v(trim_error)", at))


# Find the counting windows

def counting_windows(run, after, count, enable="v(en)", strobe=None):
    """The first count enable pulses that begin after a time, as (start, stop) pairs.

    With a strobe, each window runs from the first strobe after the enable rises to the first
    strobe after it falls, as a counter that starts and stops at its strobes counts.
    """
    rises = run.edges(enable, rising=True)
    falls = run.edges(enable, rising=False)
    rises = rises[rises > after]
    falls = falls[falls > after]
    if rises.size < count or falls.size < count:
        raise measure.MeasureError(
            f"expected {count} counting windows, found {rises.size} starts and {falls.size} ends")
    windows = [(float(start), float(stop)) for start, stop in zip(rises[:count], falls[:count])]
    for start, stop in windows:
        if stop <= start:
            raise measure.MeasureError(
                f"{enable} falls at {stop * 1e6:.4f} us before it rises at {start * 1e6:.4f} us")
    if strobe is None:
        return windows
    strobes = run.edges(strobe, rising=True)
    moved = []
    for start, stop in windows:
        first = strobes[strobes > start]
        last = strobes[strobes > stop]
        if first.size == 0 or last.size == 0 or first[0] >= stop:
            raise measure.MeasureError(
                f"no strobe inside the enable from {start * 1e6:.4f} us or after it ends")
        moved.append((float(first[0]), float(last[0])))
    return moved


def check_windows(windows, clocks=WINDOW_CLOCKS, period=CLOCK_PERIOD):
    """Fail unless every window lasts the given number of clocks, to half a clock."""
    if not windows:
        raise measure.MeasureError("no counting windows")
    for start, stop in windows:
        length = (stop - start) / period
        if abs(length - clocks) > 0.5:
            raise measure.MeasureError(f"counting window of {length:.2f} clocks, not {clocks}")


# Total the windows

def counter_total(run, at, bits=COUNTER_BITS, prefix="q"):
    """Two's-complement counter word at one time."""
    require_run_until(run, at, "the counter is read")
    return measure.signed(run.word(bit_names(prefix, bits), at), bits)


def resolved_total(run, start, stop, direction="v(up)", cco="v(xro.clk)"):
    """CCO cycles between start and stop, signed by the direction, resolved to fractions of a cycle."""
    changes = np.sort(np.concatenate([run.edges(direction, rising=True), run.edges(direction, rising=False)]))
    changes = changes[(changes > start) & (changes < stop)]
    boundaries = np.concatenate([[start], changes, [stop]])
    upward = run.levels(direction, 0.5 * (boundaries[:-1] + boundaries[1:]))
    return measure.resolved_total(run.edges(cco), boundaries, np.where(upward, 1.0, -1.0))


def counted_total(run, start, stop, clock="v(xro.xcounter.cclk)", enable="v(xro.xcounter.ce)",
                  direction="v(xro.xcounter.up_s)"):
    """Counter-clock edges between start and stop as the counter counts them after its synchronisers."""
    require_run_until(run, stop, "the end of the counted span")
    return measure.signed_edge_count(run.edges(clock), run.time, run.wave(enable), run.wave(direction),
                                     run.low, run.high, start, stop)


def window_total(run, start, stop, bits=COUNTER_BITS, period=CLOCK_PERIOD, prefix="q",
                 enable="v(xro.xcounter.ce)", clock="v(xro.xcounter.cclk)", direction="v(xro.xcounter.up_s)"):
    """Raw counter total, resolved total and counted edges of one counting window."""
    first, read_at = counted_bounds(start, stop, period)
    total = counter_total(run, read_at, bits, prefix)
    resolved = resolved_total(run, start, stop)
    counted = counted_total(run, first, read_at, clock, enable, direction)
    return Totals(total, resolved, counted)


def counted_bounds(start, stop, period=CLOCK_PERIOD):
    """Span over which a window's counted edges are taken, ending where its counter is read."""
    return start - COUNT_BEFORE_CLOCKS * period, stop + READ_AFTER_CLOCKS * period


def sign_errors(totals, signs):
    """Totals whose sign is not the expected one; a zero total counts as wrong."""
    if len(totals) == 0 or len(totals) != len(signs):
        raise measure.MeasureError(f"{len(totals)} totals for {len(signs)} expected signs")
    return sum(int(total * sign <= 0) for total, sign in zip(totals, signs))


def count_errors(totals, counted):
    """Worst difference between the counter's totals and the edges counted in the waveform."""
    if len(totals) == 0 or len(totals) != len(counted):
        raise measure.MeasureError(f"{len(totals)} counter totals for {len(counted)} counted totals")
    return max(abs(total - edges) for total, edges in zip(totals, counted))


# Measure the supply power

def mean_power(run, windows, voltage="v(vdda)", current="i(vdda)"):
    """Mean power drawn from a supply over the windows together."""
    if not windows:
        raise measure.MeasureError("no windows to take power over")
    supply = run.wave(voltage) * -run.wave(current)
    energy = 0.0
    span = 0.0
    for start, stop in windows:
        require_run_until(run, stop, "the end of a power window")
        inside = (run.time >= start) & (run.time <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"fewer than two time points in the window at {start * 1e6:.4f} us")
        time = run.time[inside]
        energy += float(np.sum(0.5 * (supply[inside][1:] + supply[inside][:-1]) * np.diff(time)))
        span += time[-1] - time[0]
    return energy / span


# Find the search frame and strobes

def search_frame(run, period=CLOCK_PERIOD):
    """The frame after the search, which begins 16 clocks after the half-LSB cell comes on."""
    start = run.only_edge("v(half)") + 16 * period
    stop = start + 64 * period
    require_run_until(run, stop, "the frame after the search")
    return start, stop


def strobe_counts(run, expected, bits=COUNTER_BITS, strobe="v(strobe)", prefix="q", delay=0.0):
    """Strobe times and the unsigned counter word a delay after each."""
    strobes = run.edges(strobe)
    if strobes.size != expected:
        raise measure.MeasureError(f"expected {expected} search strobes, found {strobes.size}")
    for at in strobes:
        require_run_until(run, at + delay, "a word after its strobe is read")
    return strobes, [run.word(bit_names(prefix, bits), at + delay) for at in strobes]


# Compare the captured totals with the waveform

Change = collections.namedtuple("Change", "time old_sign")


def direction_changes(run, start, stop, direction="v(up)"):
    """Changes of direction between two times, each with the sign of the direction before it."""
    times = np.sort(np.concatenate([run.edges(direction, rising=True), run.edges(direction, rising=False)]))
    times = times[(times > start) & (times < stop)]
    if times.size == 0:
        raise measure.MeasureError(f"no change of {direction} between {start * 1e6:.4f} and {stop * 1e6:.4f} us")
    before = run.levels(direction, times - 0.5 * CLOCK_PERIOD)
    return [Change(float(at), 1 if high else -1) for at, high in zip(times, before)]


def counted_span(run, start, stop, clock="v(xro.xcounter.cclk)", enable="v(xro.xcounter.ce)"):
    """Indices of the first and last counter-clock edges that the counter counts between two times."""
    require_run_until(run, stop, "the end of the counted span")
    edges = run.edges(clock)
    chosen = np.nonzero((edges > start) & (edges <= stop))[0]
    chosen = chosen[chosen > 0]
    if chosen.size == 0:
        raise measure.MeasureError("no edges in the window")
    counting = run.levels(enable, 0.5 * (edges[chosen - 1] + edges[chosen]))
    counted = chosen[counting]
    if counted.size == 0:
        raise measure.MeasureError("the counter counts no edge in the window")
    return edges, int(counted[0]), int(counted[-1])


def edge_resolved_total(run, changes, start, stop, clock="v(xro.xcounter.cclk)", enable="v(xro.xcounter.ce)"):
    """Cycles over the edges that the counter counts, signed by the direction at its true changes.

    This is what the counter would hold if it turned at each change itself, so a capture that
    measures each turn exactly brings the raw total to it.
    """
    edges, first, last = counted_span(run, start, stop, clock, enable)
    inside = [change for change in changes if edges[first - 1] < change.time < edges[last]]
    if len(inside) != len(changes):
        raise measure.MeasureError(f"{len(changes) - len(inside)} direction changes fall outside the counted edges")
    boundaries = [edges[first - 1]] + [change.time for change in inside] + [edges[last]]
    if not inside:
        raise measure.MeasureError("no direction change to resolve the total around")
    signs = [change.old_sign for change in inside] + [-inside[-1].old_sign]
    return measure.resolved_total(edges, boundaries, signs)


def catching_fractions(run, changes, clock="v(xro.xcounter.cclk)", caught="v(xro.xcounter.up_s1)"):
    """theta(E) - theta(t) of each change, in cycles, from the clock edge that the synchroniser took it on."""
    edges = run.edges(clock)
    turns = np.sort(np.concatenate([run.edges(caught, rising=True), run.edges(caught, rising=False)]))
    fractions = []
    for change in changes:
        after = turns[turns > change.time]
        if after.size == 0:
            raise measure.MeasureError(f"the synchroniser never takes the change at {change.time * 1e6:.4f} us")
        catching = np.nonzero(edges < after[0])[0]
        if catching.size == 0:
            raise measure.MeasureError(f"no clock edge before the synchroniser turns at {after[0] * 1e6:.4f} us")
        fractions.append(float(catching[-1] - measure.cycle_phase(edges, [change.time])[0]))
    return fractions


def captured_total(raw_total, changes, fractions):
    """Raw counter total less the counts taken in the old direction at each change."""
    if len(changes) != len(fractions):
        raise measure.MeasureError(f"{len(fractions)} captured fractions for {len(changes)} changes")
    return raw_total - 2.0 * sum(change.old_sign * fraction for change, fraction in zip(changes, fractions))
