"""Figures of the whole-circuit benches."""

import collections
import contextlib

import numpy as np

from ola import measure, raw

CLOCK_PERIOD = 1.0 / 75e6
TARGET_HZ = 150e6
COUNTER_BITS = 7
CODE_BITS = 6
WINDOW_CLOCKS = 256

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

def counting_windows(run, after, count, enable="v(en)"):
    """The first count enable pulses that begin after a time, as (start, stop) pairs."""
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
    return windows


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


def counted_total(run, start, stop, clock="v(xro.xcounter.cclk)", enable="v(xro.xcounter.en_s)",
                  direction="v(xro.xcounter.up_s)"):
    """Counter-clock edges between start and stop as the counter counts them after its synchronisers."""
    require_run_until(run, stop, "the end of the counted span")
    return measure.signed_edge_count(run.edges(clock), run.time, run.wave(enable), run.wave(direction),
                                     run.low, run.high, start, stop)


def window_total(run, start, stop, bits=COUNTER_BITS, period=CLOCK_PERIOD):
    """Raw counter total, resolved total and counted edges of one counting window.

    The counter is read 20 clocks after the window closes, and the edges are counted from
    10 clocks before it opens to that reading.
    """
    read_at = stop + 20 * period
    total = counter_total(run, read_at, bits)
    resolved = resolved_total(run, start, stop)
    counted = counted_total(run, start - 10 * period, read_at)
    return Totals(total, resolved, counted)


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


def strobe_counts(run, expected, bits=COUNTER_BITS, strobe="v(strobe)", prefix="q"):
    """Strobe times and the unsigned counter word at each."""
    strobes = run.edges(strobe)
    if strobes.size != expected:
        raise measure.MeasureError(f"expected {expected} search strobes, found {strobes.size}")
    return strobes, [run.word(bit_names(prefix, bits), at) for at in strobes]
