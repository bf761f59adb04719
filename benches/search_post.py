"""Mean CCO frequency over the frame after the search."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ola import measure, raw  # noqa: E402

CLOCK_PERIOD = 1.0 / 75e6
TARGET_HZ = 150e6


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    plot = raw.read_raw(folder / "search.raw")
    time = raw.vector(plot, "time")
    vdd = float(np.max(raw.vector(plot, "v(vdda)")))
    low, high = 0.3 * vdd, 0.7 * vdd

    # Frame boundary: the half-LSB cell comes on 16 clocks before it
    half_edges = measure.crossings(time, raw.vector(plot, "v(half)"), vdd / 2)
    if half_edges.size != 1:
        raise SystemExit(f"expected one rising edge of half, found {half_edges.size}")
    start = half_edges[0] + 16 * CLOCK_PERIOD
    stop = start + 64 * CLOCK_PERIOD
    if stop > time[-1]:
        raise SystemExit("the run ends before the frame after the search")

    edges = measure.crossings(time, raw.vector(plot, "v(xro.clk)"), vdd / 2)
    frequency = measure.mean_frequency(edges, start, stop)

    bits = [measure.level_at(time, raw.vector(plot, f"v(idac{i})"), [stop], low, high)[0] for i in range(6)]
    code = measure.word(bits)
    trim_error = int(measure.level_at(time, raw.vector(plot, "v(trim_error)"), [stop], low, high)[0])

    print(f"cco_mhz = {frequency / 1e6:.4f}")
    print(f"cco_error_pct = {100.0 * (frequency / TARGET_HZ - 1.0):.4f}")
    print(f"code = {code}")
    print(f"trim_error = {trim_error}")


if __name__ == "__main__":
    main()
