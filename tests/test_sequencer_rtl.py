"""Sequencer and counter model tests in Icarus."""

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tmp_path, sources, least_checks):
    """Compile and run a self-checking Icarus bench, and hold it to its printed totals."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed"
    image = tmp_path / "bench.vvp"
    print(f"compiling and running {' '.join(sources)}", flush=True)
    subprocess.run([iverilog, "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources], check=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300, check=True)
    print(run.stdout)
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert checks and failures, "the bench printed no totals"
    assert int(checks.group(1)) >= least_checks
    assert int(failures.group(1)) == 0


def test_search_and_fixed_phase(tmp_path):
    run_bench(tmp_path, ["rtl/ola_sequencer.sv", "benches/ola_counter_model.sv", "tests/cases/sequencer_search_tb.sv"], 12)


def test_counter_model(tmp_path):
    run_bench(tmp_path, ["benches/ola_counter_model.sv", "tests/cases/counter_model_tb.sv"], 25)
