"""Raw file reader tests."""

import numpy as np
import pytest

from ola import raw


def write_binary(path, names, table, points=None):
    points = table.shape[0] if points is None else points
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(table.astype("<f8").tobytes())


def test_binary_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "v(a)", "v(b)"], table)
    plot = raw.read_raw(path)
    assert np.allclose(raw.vector(plot, "v(a)"), np.arange(5.0))
    assert np.allclose(raw.vector(plot, "V(B)"), -np.arange(5.0))


def test_cut_short_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    path = tmp_path / "b.raw"
    write_binary(path, ["time", "v(a)"], table, points=9)
    with pytest.raises(raw.RawError):
        raw.read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "none.raw")


def test_missing_vector_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 3), np.arange(3.0)])
    path = tmp_path / "c.raw"
    write_binary(path, ["time", "v(a)"], table)
    with pytest.raises(raw.RawError):
        raw.vector(raw.read_raw(path), "v(q0)")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "d.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(raw.RawError):
        raw.read_raw(path)


def test_ascii(tmp_path):
    path = tmp_path / "e.raw"
    path.write_text(
        "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.5\n 1\t1e-9\n\t-0.5\n"
    )
    plot = raw.read_raw(path)
    assert np.allclose(plot["v(a)"], [1.5, -0.5])
