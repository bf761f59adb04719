"""Counter on the CCO's sweep."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ola import bench, counter, measure, whole  # noqa: E402

BITS = 8
STROBES = 8
LOWEST_HZ = 90e6
HIGHEST_HZ = 240e6


def analyse(path):
    with bench.stopping():
        run = whole.Run(path, supply="v(vdd)")
        count_names = bench.bit_names("q", BITS)
        word_names = bench.bit_names("w", BITS)
        release = counter.last_release(run)
        end = float(run.time[-1])

        # Find the strobes and the edge that takes each word
        strobes, takes = counter.taking_edges(run, STROBES)
        start, stop = takes[0], takes[-1]
        print("taking edges (ns): " + " ".join(f"{at * 1e9:.2f}" for at in takes))

        # Read the CCO's frequency over the count
        low, high = measure.frequency_range(run.edges("v(clk)"), start, stop)
        print(f"clock_low_mhz = {low / 1e6:.2f}")
        print(f"clock_high_mhz = {high / 1e6:.2f}")

        # Compare the raw total with the edges counted while ce is high
        total = run.word(count_names, end)
        counted = counter.signed_edges(run, release, end, counter.NODES.enable)
        print(f"total_count = {total}")
        print(f"counted_edges = {counted}")
        print(f"count_edges_error = {abs(measure.wrapped(total - counted, BITS))}")

        # Check that each change of skip masks one edge of the run
        changes, _ = counter.skip_changes(run, start, stop)
        if changes == 0:
            raise measure.MeasureError("skip does not change during the count")
        expected = counter.run_total(run, start, stop)
        print(f"skip_changes = {changes}")
        print(f"skip_error = {abs(measure.wrapped(total - expected, BITS))}")

        # Compare each word with the count and the counted edges at its taking edge
        # Each word is read just before the next strobe, where it cannot be changing.
        reads = list(strobes[1:]) + [end]
        words = [run.word(word_names, at) for at in reads]
        late = counter.lateness(run, strobes, takes)
        word_errors = 0
        for word, at, edges in zip(words, takes, late):
            word_errors += abs(measure.wrapped(word - run.word(count_names, at), BITS))
            word_errors += abs(measure.wrapped(word - counter.signed_edges(run, release, at, counter.NODES.enable), BITS))
            word_errors += abs(edges)
        print("words: " + " ".join(str(word) for word in words))
        print("late edges: " + " ".join(str(edges) for edges in late))
        print(f"first_word = {words[0]}")
        print(f"word_error = {word_errors}")

    # Fail a sweep that misses the range under test
    if low > LOWEST_HZ or high < HIGHEST_HZ:
        raise SystemExit(f"the CCO ran from {low / 1e6:.1f} to {high / 1e6:.1f} MHz while counting, "
                         f"short of {LOWEST_HZ / 1e6:.0f} to {HIGHEST_HZ / 1e6:.0f} MHz")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set, so there is no counter.raw to read")
    print("counter post: reading counter.raw")
    analyse(pathlib.Path(folder) / "counter.raw")


if __name__ == "__main__":
    main()
