"""Waveform measurement tests."""

import numpy as np
import pytest

from ola import measure


def square(frequency, duration, step=1e-12, high=1.8, delay=0.0):
    time = np.arange(0.0, duration, step)
    value = np.where(((time - delay) * frequency) % 1.0 < 0.5, high, 0.0)
    return time, value


def test_frequency_of_known_square():
    time, value = square(150e6, 200e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.mean_frequency(edges, 20e-9, 180e-9) == pytest.approx(150e6, rel=1e-4)


def test_frequency_tells_factor_of_two():
    time, value = square(75e6, 200e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.mean_frequency(edges, 20e-9, 180e-9) == pytest.approx(75e6, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time, value = square(100e6, 100e-9, delay=1e-9)
    rising = measure.crossings(time, value, 0.9, rising=True)
    falling = measure.crossings(time, value, 0.9, rising=False)
    # Rising edges at 1 ns + k*10 ns, falling edges 5 ns later
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(6e-9, abs=2e-12)


def test_resolved_total_signs():
    time, value = square(150e6, 400e-9)
    edges = measure.crossings(time, value, 0.9)
    # 100 ns up then 60 ns down at 150 MHz: 15 - 9 = 6 cycles
    total = measure.resolved_total(edges, [50e-9, 150e-9, 210e-9], [1, -1])
    assert total == pytest.approx(6.0, abs=1e-3)
    swapped = measure.resolved_total(edges, [50e-9, 150e-9, 210e-9], [-1, 1])
    assert swapped == pytest.approx(-6.0, abs=1e-3)


def test_resolved_total_needs_one_sign_per_interval():
    with pytest.raises(measure.MeasureError):
        measure.resolved_total([0.0, 1.0, 2.0], [0.1, 0.5], [1, -1])


def test_phase_outside_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.cycle_phase([1.0, 2.0, 3.0], [0.5])


def test_signed_edge_count_follows_direction_and_enable():
    step = 1e-12
    time = np.arange(0.0, 400e-9, step)
    clock = np.where((time * 100e6) % 1.0 < 0.5, 1.8, 0.0)
    edges = measure.crossings(time, clock, 0.9)
    # Enable on from 50 to 250 ns, up until 150 ns, then down
    enable = np.where((time > 50e-9) & (time < 250e-9), 1.8, 0.0)
    direction = np.where(time < 150e-9, 1.8, 0.0)
    count = measure.signed_edge_count(edges, time, enable, direction, 0.54, 1.26, 0.0, 400e-9)
    # 10 up edges (60..150 ns) and 10 down edges (160..250 ns)
    assert count == 0
    direction = np.where(time < 200e-9, 1.8, 0.0)
    count = measure.signed_edge_count(edges, time, enable, direction, 0.54, 1.26, 0.0, 400e-9)
    assert count == 10


def test_undecided_level_fails():
    time = np.array([0.0, 1.0])
    value = np.array([0.9, 0.9])
    with pytest.raises(measure.MeasureError):
        measure.level_at(time, value, [0.5], 0.54, 1.26)


def test_word_and_twos_complement():
    assert measure.word([1, 0, 1, 0, 0, 0, 0]) == 5
    assert measure.signed(measure.word([1, 1, 1, 1, 1, 1, 1]), 7) == -1
    assert measure.signed(63, 7) == 63
    assert measure.signed(64, 7) == -64
    with pytest.raises(measure.MeasureError):
        measure.signed(128, 7)


def test_unequal_arrays_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
