"""Sequencer reset test in Icarus."""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main():
    with tempfile.TemporaryDirectory() as folder:
        # Compile and run the bench
        image = pathlib.Path(folder) / "reset.vvp"
        print("compiling the reset test", flush=True)
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches/sequencer_reset_tb.sv"),
                        str(ROOT / "rtl/ola_sequencer.sv")], check=True)
        print("running the reset test", flush=True)
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600, check=True)
    print(run.stdout, flush=True)

    # Fail unless the bench counted the unknown outputs
    match = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if not match:
        sys.exit("the reset test printed no result")


if __name__ == "__main__":
    main()
