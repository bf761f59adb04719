"""ngspice raw files."""

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


def read_raw(path):
    """Return the first plot of an ngspice raw file as a dict of name to array."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error}") from error

    # Read the header and the variable names
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        if line.startswith("Variables:"):
            count = _header_int(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    # Check the declared sizes
    count = _header_int(header, "No. Variables", path)
    points = _header_int(header, "No. Points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    if "complex" in header.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")

    # Decode the binary or ASCII values
    if kind == "Binary":
        needed = 8 * count * points
        block = data[position:position + needed]
        if len(block) < needed:
            raise RawError(f"{path}: {len(block)} data bytes, {needed} expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        values = data[position:].decode("latin-1").split()
        numbers = []
        for token in values:
            if "," in token:
                raise RawError(f"{path}: complex value {token}")
            numbers.append(token)
        # Each point starts with its index
        if len(numbers) < points * (count + 1):
            raise RawError(f"{path}: ASCII data is cut short")
        array = np.array(numbers[:points * (count + 1)], dtype=float)
        table = array.reshape(points, count + 1)[:, 1:]

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header line '{key}' missing or garbled") from error


def vector(plot, name):
    """Return one vector of a plot, failing clearly when it is absent."""
    key = name.lower()
    if key not in plot:
        raise RawError(f"vector {name} is not in the raw file (has {sorted(plot)[:12]}...)")
    return plot[key]
