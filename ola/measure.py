"""Frequency, cycle phase and counts from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not hold what the measurement needs."""


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycle_phase(edges, at):
    """Continuous cycle count at the times given, from rising-edge times (cycles since the first edge)."""
    edges = np.asarray(edges, dtype=float)
    at = np.asarray(at, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must increase")
    if np.any(at < edges[0]) or np.any(at > edges[-1]):
        raise MeasureError("a time lies outside the edges")
    return np.interp(at, edges, np.arange(edges.size, dtype=float))


def mean_frequency(edges, start, stop):
    """Mean frequency between two times, counting fractional cycles at both ends."""
    if stop <= start:
        raise MeasureError("stop must follow start")
    phase = cycle_phase(edges, [start, stop])
    return (phase[1] - phase[0]) / (stop - start)


def resolved_total(edges, boundaries, signs):
    """Signed cycles between successive boundaries, resolved to fractions of a cycle."""
    boundaries = np.asarray(boundaries, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if boundaries.size != signs.size + 1:
        raise MeasureError("need one sign for each interval between boundaries")
    if np.any(np.diff(boundaries) < 0):
        raise MeasureError("boundaries must not decrease")
    phase = cycle_phase(edges, boundaries)
    return float(np.sum(signs * np.diff(phase)))


def level_at(time, value, at, low, high):
    """Logic level of a waveform at the times given; a value between the thresholds fails."""
    sample = np.interp(np.asarray(at, dtype=float), time, value)
    bad = (sample > low) & (sample < high)
    if np.any(bad):
        raise MeasureError(f"undecided logic level {sample[bad][0]:.3f} V")
    return sample >= high


def signed_edge_count(edges, time, enable, direction, low, high, start, stop):
    """Edges between start and stop counted as the counter counts them.

    Each edge counts when the synchronised enable was high after the edge before it,
    up or down by the synchronised direction, both sampled halfway between the edges.
    """
    edges = np.asarray(edges, dtype=float)
    chosen = np.nonzero((edges > start) & (edges <= stop))[0]
    chosen = chosen[chosen > 0]
    if chosen.size == 0:
        raise MeasureError("no edges in the window")
    middle = 0.5 * (edges[chosen - 1] + edges[chosen])
    counting = level_at(time, enable, middle, low, high)
    upward = level_at(time, direction, middle, low, high)
    return int(np.sum(np.where(counting, np.where(upward, 1, -1), 0)))


def word(levels):
    """Integer value of bits given least significant first."""
    return int(sum(int(bit) << index for index, bit in enumerate(levels)))


def signed(value, bits):
    """Two's-complement value of an unsigned word."""
    if not 0 <= value < (1 << bits):
        raise MeasureError(f"{value} does not fit {bits} bits")
    return value - (1 << bits) if value >= (1 << (bits - 1)) else value


def frequency_range(edges, start, stop):
    """Lowest and highest frequency of the whole cycles between two times, from rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two edges between {start:.4g} s and {stop:.4g} s")
    periods = np.diff(inside)
    if np.any(periods <= 0):
        raise MeasureError("edge times must increase")
    return 1.0 / float(np.max(periods)), 1.0 / float(np.min(periods))


def one_event_each(times, events, end):
    """The one event that follows each time before the next time (before end for the last)."""
    times = np.asarray(times, dtype=float)
    events = np.asarray(events, dtype=float)
    if times.size == 0:
        raise MeasureError("no times to find events after")
    if np.any(np.diff(times) <= 0) or end <= times[-1]:
        raise MeasureError("times must increase and end must follow them")
    limits = np.append(times[1:], end)
    found = []
    for after, before in zip(times, limits):
        inside = events[(events > after) & (events < before)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} events between {after:.4g} s and {before:.4g} s, not one")
        found.append(float(inside[0]))
    return np.array(found)


def wrapped(value, bits):
    """A difference of unsigned words taken modulo 2**bits, from -2**(bits - 1) up."""
    return signed(int(value) % (1 << bits), bits)
