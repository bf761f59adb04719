"""Kit-cell views for the benches."""

import pytest

from ola import kit

PLAIN = """* cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt ola_block vdd vss in out
Xinv in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends ola_block
"""

EXTRACTED = """* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A Y 0.0512f
.ends
"""


def write_extracted(folder, text=EXTRACTED):
    (folder / "sky130_fd_sc_hd__inv_1.spice").write_text(text)


def test_kit_cell_is_replaced(tmp_path):
    print("replacing a kit cell by its extracted layout", flush=True)
    write_extracted(tmp_path)
    swapped = kit.with_extracted_cells(PLAIN, tmp_path)
    blocks = kit.subcircuit_blocks(swapped)
    assert set(blocks) == {"sky130_fd_sc_hd__inv_1", "ola_block"}
    assert "C0 A Y 0.0512f" in blocks["sky130_fd_sc_hd__inv_1"][0]
    assert "w=650000u" not in swapped
    assert swapped.count("ad=") == 2
    assert blocks["ola_block"][0] == kit.subcircuit_blocks(PLAIN)["ola_block"][0]


def test_ports_are_read_in_order():
    blocks = kit.subcircuit_blocks(PLAIN)
    assert blocks["sky130_fd_sc_hd__inv_1"][1] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert blocks["ola_block"][1] == ["vdd", "vss", "in", "out"]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit, match="no extracted layout"):
        kit.with_extracted_cells(PLAIN, tmp_path)


def test_swapped_ports_fail(tmp_path):
    write_extracted(tmp_path, EXTRACTED.replace("A VGND VNB VPB VPWR Y", "Y VGND VNB VPB VPWR A"))
    with pytest.raises(SystemExit, match="has ports"):
        kit.with_extracted_cells(PLAIN, tmp_path)


def test_other_cell_in_file_fails(tmp_path):
    write_extracted(tmp_path, EXTRACTED.replace("sky130_fd_sc_hd__inv_1 A", "sky130_fd_sc_hd__inv_2 A"))
    with pytest.raises(SystemExit, match="does not define"):
        kit.with_extracted_cells(PLAIN, tmp_path)


def test_empty_layout_fails(tmp_path):
    write_extracted(tmp_path, ".subckt sky130_fd_sc_hd__inv_1\n.ends\n")
    with pytest.raises(SystemExit, match="has ports"):
        kit.with_extracted_cells(PLAIN, tmp_path)


def test_every_copy_is_replaced(tmp_path):
    write_extracted(tmp_path)
    twice = PLAIN + PLAIN.split(".subckt ola_block")[0]
    swapped = kit.with_extracted_cells(twice, tmp_path)
    assert swapped.count("C0 A Y 0.0512f") == 2
    assert "w=650000u" not in swapped
