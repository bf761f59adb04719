"""Whole-circuit run tests."""

import numpy as np
import pytest

from ola import measure, whole
from tests.test_raw import write_binary


def make_run(tmp_path):
    time = np.linspace(0.0, 100e-9, 1001)
    supply = np.full_like(time, 1.8)
    # Hold q0 high and q1 low, raise q2 at 50 ns and start once at 30 ns
    q0 = np.full_like(time, 1.8)
    q1 = np.zeros_like(time)
    q2 = np.where(time > 50e-9, 1.8, 0.0)
    start = np.where(time > 30e-9, 1.8, 0.0)
    middle = np.full_like(time, 0.9)
    table = np.column_stack([time, supply, q0, q1, q2, start, middle])
    path = tmp_path / "run.raw"
    write_binary(path, ["time", "v(vdda)", "v(q0)", "v(q1)", "v(q2)", "v(start)", "v(middle)"], table)
    return whole.Run(path)


def test_word_in_bit_order(tmp_path):
    run = make_run(tmp_path)
    names = ["v(q0)", "v(q1)", "v(q2)"]
    assert run.word(names, 20e-9) == 1
    assert run.word(names, 80e-9) == 5
    assert run.word(list(reversed(names)), 20e-9) == 4


def test_only_edge(tmp_path):
    run = make_run(tmp_path)
    assert run.only_edge("v(start)") == pytest.approx(30e-9, abs=0.2e-9)
    with pytest.raises(measure.MeasureError):
        run.only_edge("v(q1)")


def test_undecided_level_fails(tmp_path):
    run = make_run(tmp_path)
    with pytest.raises(measure.MeasureError):
        run.levels("v(middle)", [10e-9])
