"""Bitstream to phase."""

import math

import numpy as np


class DecodeError(ValueError):
    """A bitstream or phase pair that cannot be decoded."""


def phase_from_share(share, phase0_deg, phase1_deg):
    """Phase from the share of frames that chose the second reference.

    The loop balances share*sin(phi - phase1) + (1 - share)*sin(phi - phase0) = 0,
    which is exact for a sinusoidal control current.
    """
    if not 0.0 <= share <= 1.0:
        raise DecodeError(f"share {share} is outside 0 to 1")
    span = math.radians(phase1_deg - phase0_deg)
    if not 0.0 < span < math.pi:
        raise DecodeError("the second reference must lie 0 to 180 degrees after the first")
    offset = math.atan2(share * math.sin(span), 1.0 - share + share * math.cos(span))
    return phase0_deg + math.degrees(offset)


def phase_from_bits(bits, phase0_deg, phase1_deg):
    """Phase from a bitstream in which 1 chose the second reference."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise DecodeError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise DecodeError("bits must be 0 or 1")
    return phase_from_share(float(np.mean(bits)), phase0_deg, phase1_deg)
