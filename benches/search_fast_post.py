"""Search with the CCO forced fast: saturation of the counter and trim_error."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ola import measure, raw  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    plot = raw.read_raw(folder / "search_fast.raw")
    time = raw.vector(plot, "time")
    vdd = float(np.max(raw.vector(plot, "v(vdda)")))
    low, high = 0.3 * vdd, 0.7 * vdd

    # Counter value at each search strobe
    strobes = measure.crossings(time, raw.vector(plot, "v(strobe)"), vdd / 2)
    if strobes.size != 6:
        raise SystemExit(f"expected six search strobes, found {strobes.size}")
    counts = []
    for at in strobes:
        bits = [measure.level_at(time, raw.vector(plot, f"v(q{i})"), [at], low, high)[0] for i in range(7)]
        counts.append(measure.word(bits))
    print("counts at the strobes: " + " ".join(str(count) for count in counts))

    half_edges = measure.crossings(time, raw.vector(plot, "v(half)"), vdd / 2)
    if half_edges.size != 1:
        raise SystemExit(f"expected one search end, found {half_edges.size}")
    end = half_edges[0] + 20e-9
    bits = [measure.level_at(time, raw.vector(plot, f"v(idac{i})"), [end], low, high)[0] for i in range(6)]
    edges = measure.crossings(time, raw.vector(plot, "v(xro.clk)"), vdd / 2)
    trial = measure.mean_frequency(edges, strobes[0] - 400e-9, strobes[0] - 20e-9)

    print(f"first_trial_mhz = {trial / 1e6:.2f}")
    print(f"largest_count = {max(counts)}")
    print(f"smallest_count = {min(counts)}")
    print(f"code = {measure.word(bits)}")
    print(f"trim_error = {int(measure.level_at(time, raw.vector(plot, 'v(trim_error)'), [end], low, high)[0])}")


if __name__ == "__main__":
    main()
