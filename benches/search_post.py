"""Mean CCO frequency over the frame after the search."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ola import measure, whole  # noqa: E402

CLOCK_PERIOD = 1.0 / 75e6
TARGET_HZ = 150e6
CODE = [f"v(idac{i})" for i in range(6)]


def main():
    run = whole.Run(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "search.raw")

    # Frame boundary: the half-LSB cell comes on 16 clocks before it
    start = run.only_edge("v(half)") + 16 * CLOCK_PERIOD
    stop = start + 64 * CLOCK_PERIOD
    if stop > run.time[-1]:
        raise SystemExit("the run ends before the frame after the search")
    frequency = measure.mean_frequency(run.edges("v(cco)"), start, stop)

    print(f"cco_mhz = {frequency / 1e6:.4f}")
    print(f"cco_error_pct = {100.0 * (frequency / TARGET_HZ - 1.0):.4f}")
    print(f"code = {run.word(CODE, stop)}")
    print(f"trim_error = {int(run.levels('v(trim_error)', [stop])[0])}")


if __name__ == "__main__":
    main()
