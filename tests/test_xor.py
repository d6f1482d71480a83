import random

import gdstk
import pytest

from elkora import build, xor
from elkora.xor import XorError

NAMES = [build.PREFIX + name for name in build.cell_names()]


@pytest.fixture(scope="module")
def built():
    assert build.main([]) == 0
    return build.ROOT / "build"


def core(built, name):
    return built / "gds" / f"{name}.gds"


def moved_copy(source, target, layer, datatype, dx):
    """A copy of a one-cell GDS with the first shape of layer/datatype moved dx um; returns that shape's size."""
    library = gdstk.read_gds(str(source))
    top = library.top_level()[0]
    shape = next(polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, datatype))
    shape.translate(dx, 0)
    library.write_gds(str(target))
    (x0, y0), (x1, y1) = shape.bounding_box()
    return x1 - x0, y1 - y0


# MAGIC AGAINST THE CORE

@pytest.mark.parametrize("name", NAMES)
def test_magic_gds_equals_core_gds(built, tmp_path, name):
    written = xor.magic_gds(built / "views" / "mag" / f"{name}.mag", tmp_path / f"{name}.gds")
    assert xor.differences(core(built, name), written) == {}


def test_check_of_committed_view_is_clean(built):
    assert xor.check(["elkora__inv_1"]) == []


def test_same_file_has_no_difference(built):
    path = core(built, "elkora__inv_1")
    assert xor.differences(path, path) == {}


def test_label_only_layer_is_no_difference(tmp_path):
    # Magic writes port texts on the .5 label purpose, which holds no area to XOR.
    paths = []
    for index, labelled in enumerate((False, True)):
        library = gdstk.Library()
        cell = library.new_cell("elkora__case")
        cell.add(gdstk.rectangle((0, 0), (0.48, 0.17), layer=67, datatype=20))
        if labelled:
            cell.add(gdstk.Label("A", (0.24, 0.085), layer=67, texttype=5))
        paths.append(tmp_path / f"case{index}.gds")
        library.write_gds(str(paths[-1]))
    assert xor.differences(*paths) == {}
    assert xor.differences(*paths[::-1]) == {}


# PLANTED CASES

def test_shape_moved_five_nanometres_differs(built, tmp_path):
    source = core(built, "elkora__fill_1")
    moved = tmp_path / "moved.gds"
    width, height = moved_copy(source, moved, 67, 20, 0.005)
    assert (width, height) == (pytest.approx(0.48), pytest.approx(0.17))  # the VGND li strap
    for found in (xor.differences(source, moved), xor.differences(moved, source)):
        assert set(found) == {(67, 20)}
        assert found[67, 20] == pytest.approx(2 * 0.005 * 0.17, rel=1e-6)  # a 5 nm sliver on each side


def test_missing_gds_is_refused(built, tmp_path):
    with pytest.raises(XorError, match="no GDS"):
        xor.differences(core(built, "elkora__inv_1"), tmp_path / "absent.gds")
    with pytest.raises(XorError, match="no GDS"):
        xor.differences(tmp_path / "absent.gds", core(built, "elkora__inv_1"))


def test_garbled_gds_is_refused(built, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(24))
    with pytest.raises(XorError, match="garbled.gds"):
        xor.differences(core(built, "elkora__inv_1"), garbled)
    with pytest.raises(XorError, match="garbled.gds"):
        xor.differences(garbled, core(built, "elkora__inv_1"))


def test_missing_mag_is_refused(tmp_path):
    with pytest.raises(XorError, match="no layout"):
        xor.magic_gds(tmp_path / "absent.mag", tmp_path / "absent.gds")


def test_missing_magic_is_refused(built, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(XorError, match="magic is not on PATH"):
        xor.magic_gds(built / "views" / "mag" / "elkora__inv_1.mag", tmp_path / "inv.gds")


# ERRORS ON STDERR

def test_error_goes_to_stderr_in_one_line(capsys):
    assert xor.main(["nothing_1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"xor: no layout {build.ROOT / 'views' / 'mag' / 'nothing_1.mag'}\n"


def test_clean_cell_reports_on_stdout(built, capsys):
    assert xor.main(["elkora__inv_1"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "xor: 1 cells, every layer equal\n" and captured.err == ""


def fake_magic(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text(f"#!/bin/sh\n{body}\n")
    magic.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_magic_writing_nothing_is_refused_in_one_line(built, tmp_path, monkeypatch, capsys):
    fake_magic(tmp_path, monkeypatch, "echo 'Loading cell'\necho 'Error: no such tech' >&2\nexit 3")
    assert xor.main(["elkora__inv_1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.endswith("(exit 3): Error: no such tech\n") and len(captured.err.splitlines()) == 1


def test_magic_past_its_time_is_refused(built, tmp_path, monkeypatch, capsys):
    fake_magic(tmp_path, monkeypatch, "exec sleep 5")
    monkeypatch.setattr(xor, "TIMEOUT", 0.5)
    assert xor.main(["elkora__inv_1"]) == 1
    assert capsys.readouterr().err.endswith("elkora__inv_1.mag within 0.5 s\n")
