"""Search bench figures."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ola import bench, whole  # noqa: E402


def main():
    with bench.stopping():
        run = whole.Run(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "search.raw")

        # Read the CCO over the frame after the search, and the result at its end
        start, stop = bench.search_frame(run)
        trim = bench.trim_state(run, stop, start, stop, "v(cco)")

    # Print the figures
    print(f"cco_mhz = {trim.frequency / 1e6:.4f}")
    print(f"cco_error_pct = {bench.error_pct(trim.frequency):.4f}")
    print(f"code = {trim.code}")
    print(f"trim_error = {trim.trim_error}")


if __name__ == "__main__":
    main()
