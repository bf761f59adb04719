"""Counter figures from its clock leaf, synchronisers and count enable."""

import collections

import numpy as np

from ola import bench, measure

Nodes = collections.namedtuple("Nodes", "clock caught take run enable direction skip strobe reset")

NODES = Nodes(clock="v(xdut.cclk)", caught="v(xdut.strobe_s1)", take="v(xdut.wclk)", run="v(xdut.run)",
              enable="v(xdut.ce)", direction="v(xdut.up_s)", skip="v(skip)", strobe="v(strobe)",
              reset="v(rst_n)")

# Clock edges from the strobe synchroniser's first flop to the word clock
TAKING_EDGES = 2


def last_release(run, nodes=NODES):
    """The last rising edge of the reset, after which the count under test runs."""
    releases = run.edges(nodes.reset)
    if releases.size == 0:
        raise measure.MeasureError(f"{nodes.reset} never rises")
    return float(releases[-1])


def signed_edges(run, start, stop, enable, nodes=NODES):
    """Clock-leaf edges after start up to stop, gated by enable and signed by the synchronised direction."""
    return bench.counted_total(run, start, stop, nodes.clock, enable, nodes.direction)


def skip_changes(run, start, stop, nodes=NODES):
    """Changes of skip between two times, and the sum of the directions of the edges they mask."""
    changes = np.sort(np.concatenate([run.edges(nodes.skip, rising=True), run.edges(nodes.skip, rising=False)]))
    changes = changes[(changes > start) & (changes < stop)]
    upward = run.levels(nodes.direction, changes)
    return int(changes.size), int(np.sum(np.where(upward, 1, -1)))


def taking_edges(run, expected, nodes=NODES):
    """Strobes after the last reset, and the rising edge of the word clock that follows each."""
    strobes = run.edges(nodes.strobe)
    strobes = strobes[strobes > last_release(run, nodes)]
    if strobes.size != expected:
        raise measure.MeasureError(f"expected {expected} strobes after the last reset, found {strobes.size}")
    return strobes, measure.one_event_each(strobes, run.edges(nodes.take), float(run.time[-1]))


def lateness(run, strobes, takes, nodes=NODES):
    """Clock edges by which each word is taken after the synchroniser's first flop catches its strobe, less two."""
    caught = measure.one_event_each(strobes, run.edges(nodes.caught), float(run.time[-1]))
    edges = run.edges(nodes.clock)
    late = []
    for at, taken in zip(caught, takes):
        if taken <= at:
            raise measure.MeasureError(f"a word is taken at {taken * 1e9:.2f} ns, before its strobe is caught")
        late.append(int(np.count_nonzero((edges > at) & (edges < taken))) - TAKING_EDGES)
    return late


def run_total(run, start, stop, nodes=NODES):
    """Edges the counter must count between two times: run-gated, signed, less one for each skip change."""
    _, masked = skip_changes(run, start, stop, nodes)
    return signed_edges(run, start, stop, nodes.run, nodes) - masked
