import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_search_and_fixed_phase(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed"
    image = tmp_path / "search.vvp"
    subprocess.run(
        [iverilog, "-g2012", "-o", str(image),
         str(ROOT / "rtl/ola_sequencer.sv"), str(ROOT / "tests/cases/sequencer_search_tb.sv")],
        check=True,
    )
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300, check=True)
    print(run.stdout)
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert checks and failures, "the bench printed no totals"
    assert int(checks.group(1)) >= 10
    assert int(failures.group(1)) == 0


def test_counter_model(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed"
    image = tmp_path / "counter.vvp"
    subprocess.run(
        [iverilog, "-g2012", "-o", str(image),
         str(ROOT / "benches/ola_counter_model.sv"), str(ROOT / "tests/cases/counter_model_tb.sv")],
        check=True,
    )
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300, check=True)
    print(run.stdout)
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert checks and failures, "the bench printed no totals"
    assert int(checks.group(1)) >= 9
    assert int(failures.group(1)) == 0
