"""Waveforms of a whole-circuit run, read as logic and as CCO edges."""

import numpy as np

from ola import measure, raw


class Run:
    """One ngspice raw file of the readout, with logic thresholds from its supply."""

    def __init__(self, path, supply="v(vdda)"):
        self.plot = raw.read_raw(path)
        self.time = raw.vector(self.plot, "time")
        self.vdd = float(np.max(raw.vector(self.plot, supply)))
        if self.vdd <= 0.0:
            raise measure.MeasureError(f"{supply} never rises")
        self.low = 0.3 * self.vdd
        self.high = 0.7 * self.vdd

    def wave(self, name):
        return raw.vector(self.plot, name)

    def edges(self, name, rising=True):
        """Crossings of half the supply."""
        return measure.crossings(self.time, self.wave(name), self.vdd / 2, rising)

    def only_edge(self, name):
        """The one rising edge of a signal that must rise exactly once."""
        found = self.edges(name)
        if found.size != 1:
            raise measure.MeasureError(f"expected one rising edge of {name}, found {found.size}")
        return float(found[0])

    def levels(self, name, at):
        return measure.level_at(self.time, self.wave(name), at, self.low, self.high)

    def word(self, names, at):
        """Integer of logic signals given least significant first, at one time."""
        return measure.word(self.levels(name, [at])[0] for name in names)
