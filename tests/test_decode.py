"""Bitstream decoding tests."""

import math

import numpy as np
import pytest

from ola import decode


def balanced_share(phase_deg, phase0_deg, phase1_deg):
    """Share of second-reference frames that zeroes the mean count of a sinusoid."""
    a = math.sin(math.radians(phase_deg - phase0_deg))
    b = math.sin(math.radians(phase_deg - phase1_deg))
    return a / (a - b)


@pytest.mark.parametrize("phase", [5.0, 22.5, 44.0, 71.3, 85.0])
def test_exact_for_sinusoid(phase):
    share = balanced_share(phase, 0.0, 90.0)
    assert decode.phase_from_share(share, 0.0, 90.0) == pytest.approx(phase, abs=1e-9)


def test_fine_window():
    share = balanced_share(50.0, 33.75, 67.5)
    assert decode.phase_from_share(share, 33.75, 67.5) == pytest.approx(50.0, abs=1e-9)


def test_linear_estimate_is_not_used():
    # Halfway share in a 90 degree window is 45 degrees, a quarter share is not 22.5
    assert decode.phase_from_share(0.5, 0.0, 90.0) == pytest.approx(45.0)
    quarter = decode.phase_from_share(0.25, 0.0, 90.0)
    assert quarter == pytest.approx(math.degrees(math.atan2(0.25, 0.75)))
    assert abs(quarter - 22.5) > 3.0


def test_bits_and_order():
    bits = np.array([1, 0, 0, 0] * 8)
    assert decode.phase_from_bits(bits, 0.0, 90.0) == pytest.approx(decode.phase_from_share(0.25, 0.0, 90.0))
    assert decode.phase_from_bits(1 - bits, 0.0, 90.0) == pytest.approx(decode.phase_from_share(0.75, 0.0, 90.0))


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0.5]])
def test_garbled_bits_fail(bits):
    with pytest.raises(decode.DecodeError):
        decode.phase_from_bits(bits, 0.0, 90.0)


def test_reversed_window_fails():
    with pytest.raises(decode.DecodeError):
        decode.phase_from_share(0.5, 90.0, 0.0)
