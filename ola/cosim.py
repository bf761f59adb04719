"""d_cosim timing messages in an ngspice log."""

import re

from ola.measure import MeasureError

# Icarus' shim and d_cosim report an input that reached the Verilog after the analog time it
# belongs to, after ngspice went back on a rejected step. Each message gives both times.
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$")
BEHIND = re.compile(r"Message: XSPICE time is behind vtime:\s*\nXSPICE\s+([-+0-9.eE]+)\s*\nCosim\s+([-+0-9.eE]+)")


def late_inputs(log_text):
    """How late each reported input reached the Verilog, in seconds, and the log without those reports.

    Every other line that begins with Error is left in the returned log, so the caller still fails on it.
    """
    late = []
    kept = []
    for line in log_text.splitlines():
        match = REVERSAL.match(line.strip())
        if match:
            late.append(float(match.group(1)) - float(match.group(2)))
        elif line.strip().startswith("Error: time reversal"):
            raise MeasureError(f"unparsed time-reversal report: {line.strip()}")
        else:
            kept.append(line)
    rest = "\n".join(kept)
    behind = BEHIND.findall(rest)
    if rest.count("XSPICE time is behind vtime") != len(behind):
        raise MeasureError("an XSPICE time report without both of its times")
    late += [float(cosim) - float(xspice) for xspice, cosim in behind]
    return late, rest
