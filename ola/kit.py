"""Kit cells for command benches."""

import collections
import os
import pathlib
import re

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)([^\n]*)\n.*?^\.ends\b[^\n]*", re.M | re.S | re.I)


def subcircuit_blocks(text):
    """Each .subckt block of a netlist, by lower-case name, with its port names."""
    return {match.group(1).lower(): (match.group(0), match.group(2).split()) for match in SUBCIRCUIT.finditer(text)}


def defined_subcircuits(netlist):
    """Lower-case names of the subcircuits that a netlist file defines."""
    return set(subcircuit_blocks(pathlib.Path(netlist).read_text()))


def kit_subcircuits(names, defined, library=KIT_CELLS):
    """Kit-cell subcircuits that a bench needs and the cell netlist does not define."""
    wanted = [name for name in names if name.lower() not in defined]
    found = subcircuit_blocks(pathlib.Path(library).read_text())
    blocks = []
    for name in wanted:
        if name.lower() not in found:
            raise SystemExit(f"kit cell {name} not found in {library}")
        blocks.append(found[name.lower()][0])
    return "\n".join(blocks) + "\n"


def with_extracted_cells(text, folder):
    """A netlist whose kit-cell subcircuits are replaced by the layouts extracted into a folder.

    Each extracted subcircuit must keep the ports of the one it replaces, in the same order.
    """
    folder = pathlib.Path(folder)

    def extracted(match):
        name, ports = match.group(1).lower(), match.group(2).split()
        if not name.startswith("sky130_fd_sc_hd__"):
            return match.group(0)
        path = folder / f"{name}.spice"
        if not path.exists():
            raise SystemExit(f"no extracted layout of {name} in {folder}: run make cells first")
        block = subcircuit_blocks(path.read_text()).get(name)
        if block is None:
            raise SystemExit(f"{path} does not define {name}")
        if [port.lower() for port in block[1]] != [port.lower() for port in ports]:
            raise SystemExit(f"{name} has ports {block[1]} in {path}, not {ports}")
        return block[0]

    return SUBCIRCUIT.sub(extracted, text)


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
