"""Search with the CCO forced fast: saturation of the counter and trim_error."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ola import measure, whole  # noqa: E402

COUNT = [f"v(q{i})" for i in range(7)]
CODE = [f"v(idac{i})" for i in range(6)]


def main():
    run = whole.Run(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "search_fast.raw")

    # Counter value at each search strobe
    strobes = run.edges("v(strobe)")
    if strobes.size != 6:
        raise SystemExit(f"expected six search strobes, found {strobes.size}")
    counts = [run.word(COUNT, at) for at in strobes]
    print("counts at the strobes: " + " ".join(str(count) for count in counts))

    end = run.only_edge("v(half)") + 20e-9
    trial = measure.mean_frequency(run.edges("v(xro.clk)"), strobes[0] - 400e-9, strobes[0] - 20e-9)

    print(f"first_trial_mhz = {trial / 1e6:.2f}")
    print(f"largest_count = {max(counts)}")
    print(f"smallest_count = {min(counts)}")
    print(f"code = {run.word(CODE, end)}")
    print(f"trim_error = {int(run.levels('v(trim_error)', [end])[0])}")


if __name__ == "__main__":
    main()
