"""Capture decode."""

import pytest

from ola import capture

# Latched (inverted) ph1, ph3, ph5 for each sector
LEVELS = {sector: levels for levels, sector in capture.SECTOR.items()}


def bits_for(step, last_rise, catching_parity):
    """Bits that the capture holds for bank 0 at a step, with toggle_r's last value and the catching edge's parity."""
    sector, passed = divmod(step, capture.BANKS)
    bits = {}
    for bank in range(capture.BANKS):
        ahead = 1 if bank >= capture.BANKS - passed else 0
        for phase, level in zip(capture.PHASES, LEVELS[(sector + ahead) % capture.SECTORS_PER_CYCLE]):
            bits[f"b{bank}_p{phase}"] = level
    since = (step - capture.TOGGLE_STEP) % capture.STEPS
    bits["tr"] = last_rise if since >= capture.STEPS // 4 else 1 - last_rise
    bits["tf"] = 1 - last_rise if since < capture.STEPS // 2 else last_rise
    bits["parity"] = 1 - catching_parity
    return bits


def test_every_step_decodes_to_itself():
    print("decoding all steps")
    for step in range(capture.STEPS):
        assert capture.decode(bits_for(step, 0, 0))[0] == step


def test_known_values():
    print("checking known captured values")
    toggle = capture.TOGGLE_STEP
    least = capture.LEAST
    # One step after the toggle's edge: the catching edge one or two edges on
    assert capture.decode(bits_for(toggle + 1, 0, 1)) == (toggle + 1, pytest.approx(1 - 1 / 24))
    assert capture.decode(bits_for(toggle + 1, 0, 0), least=0) == (toggle + 1, pytest.approx(2 - 1 / 24))
    assert capture.decode(bits_for(toggle + 1, 0, 0), least=-1) == (toggle + 1, pytest.approx(-1 / 24))
    # Half a cycle after the edge, toggle_r read directly
    assert capture.decode(bits_for(toggle + 12, 1, 0), least=least) == ((toggle + 12) % 24, pytest.approx(0.5))
    assert capture.decode(bits_for(toggle + 12, 1, 1), least=0) == ((toggle + 12) % 24, pytest.approx(1.5))
    # Just before the next edge, toggle_f read without inversion
    assert capture.decode(bits_for(toggle - 1, 1, 0), least=-0.75) == ((toggle - 1) % 24, pytest.approx(1 / 24))
    assert capture.decode(bits_for(toggle - 1, 1, 1), least=-0.75) == ((toggle - 1) % 24, pytest.approx(1 + 1 / 24))


def test_literal_bits():
    print("decoding a change written out bit by bit")
    bits = {"b0_p1": 1, "b0_p3": 0, "b0_p5": 1, "b1_p1": 1, "b1_p3": 0, "b1_p5": 1,
            "b2_p1": 1, "b2_p3": 0, "b2_p5": 0, "b3_p1": 1, "b3_p3": 0, "b3_p5": 0,
            "tr": 0, "tf": 1, "parity": 0}
    assert capture.decode(bits, toggle_step=9, least=-0.75) == (6, pytest.approx(1.125))
    assert capture.decode(dict(bits, parity=1), toggle_step=9, least=-0.75) == (6, pytest.approx(0.125))


def test_value_falls_by_one_step_per_step():
    print("checking the value's slope over the cycle")
    toggle = capture.TOGGLE_STEP
    values = [capture.decode(bits_for((toggle + since) % 24, 0, 1))[1] for since in range(capture.STEPS)]
    for before, after in zip(values, values[1:]):
        assert after == pytest.approx(before - 1 / 24)


def test_toggle_near_its_edge_is_ignored():
    print("checking that the changing toggle is ignored")
    step = (capture.TOGGLE_STEP + 1) % capture.STEPS
    bits = bits_for(step, 0, 1)
    flipped = dict(bits, tr=1 - bits["tr"])
    assert capture.decode(flipped) == capture.decode(bits)


def test_wrap_keeps_the_window():
    print("checking the window of captured values")
    for step in range(capture.STEPS):
        for last_rise in (0, 1):
            for parity in (0, 1):
                value = capture.decode(bits_for(step, last_rise, parity))[1]
                assert capture.LEAST <= value < capture.LEAST + 2


def test_impossible_sector_fails():
    print("checking an impossible bank code")
    bits = bits_for(5, 0, 1)
    bits.update(b2_p1=0, b2_p3=0, b2_p5=0)
    with pytest.raises(capture.CaptureError, match="bank 2 holds"):
        capture.decode(bits)


def test_bank_too_far_ahead_fails():
    print("checking a bank two sectors ahead")
    bits = bits_for(0, 0, 1)
    for phase, level in zip(capture.PHASES, LEVELS[2]):
        bits[f"b3_p{phase}"] = level
    with pytest.raises(ValueError, match="bank 3 is 2 sectors ahead"):
        capture.decode(bits)


def test_missing_bit_fails():
    print("checking a missing bit")
    bits = bits_for(3, 0, 1)
    del bits["parity"]
    with pytest.raises(ValueError, match="missing capture bits: parity"):
        capture.decode(bits)


def test_garbled_bit_fails():
    print("checking a bit that is not 0 or 1")
    bits = dict(bits_for(3, 0, 1), tf=2)
    with pytest.raises(ValueError, match="tf is 2, not a bit"):
        capture.decode(bits)
