"""Kit cells for command benches."""

import collections
import os
import pathlib
import re

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def defined_subcircuits(netlist):
    """Lower-case names of the subcircuits that a netlist file defines."""
    text = pathlib.Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_subcircuits(names, defined, library=KIT_CELLS):
    """Kit-cell subcircuits that a bench needs and the cell netlist does not define."""
    wanted = [name for name in names if name.lower() not in defined]
    text = pathlib.Path(library).read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SystemExit(f"kit cell {name} not found in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


Bench = collections.namedtuple("Bench", "folder header netlist vdd")


def command_bench(cells):
    """The run folder, netlists and supply that signoff gives a command bench, with its kit cells written."""
    try:
        bench = Bench(pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                      pathlib.Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set: run the bench through signoff") from None
    (bench.folder / "bench_cells.spice").write_text(kit_subcircuits(cells, defined_subcircuits(bench.netlist)))
    return bench
