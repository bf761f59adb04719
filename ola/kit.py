"""Kit cells for command benches."""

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
