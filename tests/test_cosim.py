"""d_cosim timing reports on known logs."""

import pytest

from ola import cosim, measure

LOG = """Initial Transient Solution
Error: time reversal (2.403893e-06->2.403871194e-06) in Icarus Shim VPI!

Instance: a.xseq.aseq   Message: XSPICE time is behind vtime:
XSPICE 4.315592463135181e-06
Cosim  4.315628758469504e-06
No. of Data Rows : 108586
"""


def test_late_inputs_known_answer():
    late, rest = cosim.late_inputs(LOG)
    assert late == pytest.approx([21.806e-12, 36.295e-12], abs=0.01e-12)
    assert "time reversal" not in rest
    assert "No. of Data Rows" in rest


def test_clean_log_has_no_late_input():
    late, rest = cosim.late_inputs("Initial Transient Solution\nNo. of Data Rows : 10\n")
    assert late == []
    assert rest.startswith("Initial")


def test_other_errors_stay_in_the_log():
    late, rest = cosim.late_inputs(LOG + "Error: no such vector v(x)\n")
    assert len(late) == 2
    assert "Error: no such vector v(x)" in rest


def test_garbled_reversal_fails():
    with pytest.raises(measure.MeasureError, match="unparsed time-reversal report"):
        cosim.late_inputs("Error: time reversal (2.4e-06->) in Icarus Shim VPI!\n")


def test_behind_report_without_times_fails():
    with pytest.raises(measure.MeasureError, match="without both of its times"):
        cosim.late_inputs("Instance: a.x   Message: XSPICE time is behind vtime:\nXSPICE 4e-06\n")
