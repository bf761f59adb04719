"""Forced-fast search figures."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ola import bench, whole  # noqa: E402

STROBES = 12
WORD_BITS = 8
WORD_DELAY = 12 * bench.CLOCK_PERIOD


def main():
    with bench.stopping():
        run = whole.Run(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "search_fast.raw")

        # Read the word 12 clocks after each strobe that stops a trial
        # Each trial starts at one strobe and stops at the next, so the stopping strobes are the odd ones.
        strobes, words = bench.strobe_counts(run, STROBES, bits=WORD_BITS, prefix="w", delay=WORD_DELAY)
        counts = words[1::2]

        # Measure the first trial, and read the result just after the half-LSB cell comes on
        trial = bench.frequency(run, "v(xro.clk)", strobes[0] - 400e-9, strobes[0] - 20e-9)
        end = run.only_edge("v(half)") + 20e-9
        code = bench.code_at(run, end)
        trim_error = bench.flag_at(run, "v(trim_error)", end)

    # Print the figures
    print("counts at the strobes: " + " ".join(str(count) for count in counts))
    print(f"first_trial_mhz = {trial / 1e6:.2f}")
    print(f"largest_count = {max(counts)}")
    print(f"smallest_count = {min(counts)}")
    print(f"code = {code}")
    print(f"trim_error = {trim_error}")


if __name__ == "__main__":
    main()
