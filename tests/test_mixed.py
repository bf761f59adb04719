"""Mixed whole-circuit netlist tests."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
FRONT_CELLS = ("Xgate", "Xclkbuf", "Xcclk", "Xsclk", "Xup1")


def instance_lines(path, names):
    """The lines of the named instances in a netlist, by name."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        name = line.split(" ", 1)[0]
        if name in names:
            assert name not in found, f"{name} placed twice in {path}"
            found[name] = re.sub(r"\s+", " ", line.strip())
    missing = set(names) - set(found)
    assert not missing, f"{sorted(missing)} missing from {path}"
    return found


def test_counter_front_copies_the_counter():
    print("comparing the counter's clock path in the mixed readout with ola_counter", flush=True)
    counter = instance_lines(ROOT / "circuits/ola_counter.spice", FRONT_CELLS)
    front = instance_lines(ROOT / "benches/readout_mixed.spice", FRONT_CELLS)
    for name in FRONT_CELLS:
        assert front[name] == counter[name], f"{name} differs from ola_counter"


def test_changed_cell_is_found(tmp_path):
    changed = (ROOT / "benches/readout_mixed.spice").read_text().replace("sky130_fd_sc_hd__dfrtp_1 $ one flop",
                                                                         "sky130_fd_sc_hd__dfrtp_2 $ one flop")
    path = tmp_path / "front.spice"
    path.write_text(changed)
    counter = instance_lines(ROOT / "circuits/ola_counter.spice", FRONT_CELLS)
    assert instance_lines(path, FRONT_CELLS)["Xup1"] != counter["Xup1"]
