import shutil
from pathlib import Path

import pytest

from elkora import netlist, tech
from elkora.netlist import NetlistError

CASE = Path(__file__).parent / "cases" / "inv_hv.sp"


@pytest.fixture(scope="module")
def real():
    return tech.load()


def schematic(tmp_path, old="", new=""):
    path = tmp_path / "inv_hv.sp"
    path.write_text(CASE.read_text().replace(old, new))
    return path


def test_device_list_in_um(real):
    devices = netlist.read_schematic(CASE, real).sizes()
    assert devices[0] == ("XM1", "nch_hv", {"D": "Y", "G": "A", "S": "VGND", "B": "VNB"}, 0.75, 0.5, 1)
    assert devices[1].w == 1.5 and devices[1].generic == "pch_hv"
    assert devices[2].nets == {"anode": "VNB", "cathode": "A"} and devices[2].l is None


def test_render_maps_onto_kit_devices(real):
    text = netlist.render(netlist.read_schematic(CASE, real), real)
    assert "XM1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1" in text
    assert "XM2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1" in text
    assert "XD1 VNB A sky130_fd_pr__diode_pw2nd_11v0 area=0.2 perim=1.8" in text
    assert "nch_hv" not in text


def test_half_micron_renders_and_shorter_does_not(tmp_path, real):
    assert "l=0.5 " in netlist.render(netlist.read_schematic(schematic(tmp_path), real), real)
    short = netlist.read_schematic(schematic(tmp_path, "w=0.75 l=0.5", "w=0.75 l=0.495"), real)
    with pytest.raises(NetlistError, match="XM1 has l=0.495 um, under the least length"):
        netlist.render(short, real)


def test_missing_schematic_is_refused(tmp_path, real):
    with pytest.raises(NetlistError, match="no such schematic"):
        netlist.read_schematic(tmp_path / "absent.sp", real)


def test_unknown_device_is_refused(tmp_path, real):
    with pytest.raises(NetlistError, match="unknown device nfet_01v8"):
        netlist.read_schematic(schematic(tmp_path, "VNB nch_hv", "VNB nfet_01v8"), real)


def test_garbled_line_is_refused(tmp_path, real):
    with pytest.raises(NetlistError, match=r"inv_hv\.sp:3: cannot read line"):
        netlist.read_schematic(schematic(tmp_path, "XM1 Y", "M1 Y"), real)
    with pytest.raises(NetlistError, match="has 3 nets"):
        netlist.read_schematic(schematic(tmp_path, "Y A VGND VNB nch_hv", "Y A VGND nch_hv"), real)
    with pytest.raises(NetlistError, match="takes only w, l, nf"):
        netlist.read_schematic(schematic(tmp_path, "nf=1\n", "nf=1 m=2\n"), real)


def test_render_file_writes_the_cdl_view(tmp_path, real):
    folder = tmp_path / "cells" / "inv_hv"
    folder.mkdir(parents=True)
    shutil.copy(CASE, folder / "inv_hv.sp")
    target = netlist.render_file("inv_hv", real, tmp_path)
    assert target == tmp_path / "views" / "cdl" / "inv_hv.cdl"
    first = target.read_text().splitlines()[0]
    assert "cells/inv_hv/inv_hv.sp" in first and "elkora.netlist" in first
    assert netlist.main(["--root", str(tmp_path), "inv_hv"]) == 0
    assert netlist.main(["--root", str(tmp_path), "absent"]) == 1


# NOTHING WRITTEN FOR A FAILING RUN

def cells_folder(tmp_path, **schematics):
    for name, text in schematics.items():
        (tmp_path / "cells" / name).mkdir(parents=True)
        (tmp_path / "cells" / name / f"{name}.sp").write_text(text)
    return tmp_path


def one_line(capsys):
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("netlist: "), lines
    return lines[0]


def test_run_failing_on_a_later_cell_writes_nothing(tmp_path, capsys):
    short = CASE.read_text().replace("w=0.75 l=0.5", "w=0.75 l=0.495").replace("inv_hv", "inv_short")
    root = cells_folder(tmp_path, inv_hv=CASE.read_text(), inv_short=short)
    assert netlist.main(["--root", str(root), "inv_hv", "inv_short"]) == 1
    assert "XM1 has l=0.495 um, under the least length" in one_line(capsys)
    assert not (root / "views").exists()
    assert netlist.main(["--root", str(root), "inv_hv", "absent"]) == 1
    assert "absent.sp: no such schematic" in one_line(capsys)
    assert not (root / "views").exists()


def test_run_at_the_least_length_writes_every_cell(tmp_path, capsys):
    least = CASE.read_text().replace("inv_hv", "inv_least")
    root = cells_folder(tmp_path, inv_hv=CASE.read_text(), inv_least=least)
    assert netlist.main(["--root", str(root), "inv_hv", "inv_least"]) == 0
    assert sorted(path.name for path in (root / "views" / "cdl").iterdir()) == ["inv_hv.cdl", "inv_least.cdl"]


def test_view_is_named_after_the_subcircuit(tmp_path, real):
    root = cells_folder(tmp_path, inv_1=CASE.read_text().replace("inv_hv", "elkora__inv_1"))
    assert netlist.render_file("inv_1", real, root) == root / "views" / "cdl" / "elkora__inv_1.cdl"
    assert sorted(path.name for path in (root / "views" / "cdl").iterdir()) == ["elkora__inv_1.cdl"]


def test_unwritable_view_is_refused_in_one_line(tmp_path, capsys):
    root = cells_folder(tmp_path, inv_hv=CASE.read_text())
    (root / "views").mkdir()
    (root / "views" / "cdl").write_text("a file where the folder goes\n")
    assert netlist.main(["--root", str(root), "inv_hv"]) == 1
    assert "views/cdl: cannot be written" in one_line(capsys)
