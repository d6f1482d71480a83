import json
import shutil
import subprocess
import sys

import pytest

from elkora import build, tech, template

ROOT = build.ROOT


def contents(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def tech_copy(tmp_path, change, name="sky130A.json"):
    data = json.loads(tech.DEFAULT.read_text())
    change(data)
    path = tmp_path / name
    path.write_text(json.dumps(data, indent=1))
    return path


def template_copy(tmp_path, old, new):
    text = template.DEFAULT.read_text()
    assert old in text
    path = tmp_path / "elkora_hv.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture
def folders(tmp_path):
    views, layouts = tmp_path / "views", tmp_path / "gds"
    shutil.copytree(ROOT / "views", views)
    layouts.mkdir()
    (layouts / "elkora__buf_2.gds").write_bytes(b"the GDS of an earlier build")
    return views, layouts


def built(folders, *arguments):
    views, layouts = folders
    return build.main([*arguments, "--views", str(views), "--gds", str(layouts)])


def refusal(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("build: ")
    return lines[0]


# A FAILING BUILD LOSES NOTHING

def test_failing_build_leaves_the_views_as_they_were(tmp_path, folders, capsys):
    narrow = tech_copy(tmp_path, lambda data: data["rules"]["CO"].update(width=8))
    before = [contents(folder) for folder in folders]
    assert built(folders, "--tech", str(narrow)) == 1
    assert "elkora__diode_2" in refusal(capsys)
    assert [contents(folder) for folder in folders] == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gds", "sky130A.json", "views"]

    # The same rule lets buf_2, the first cell, be built, and it differs from the committed one.
    assert built(folders, "buf_2", "--tech", str(narrow)) == 0
    after = contents(folders[0])
    assert after["mag/elkora__buf_2.mag"] != before[0]["mag/elkora__buf_2.mag"]
    assert after["mag/elkora__inv_1.mag"] == before[0]["mag/elkora__inv_1.mag"]


def test_unknown_cell_after_good_ones_builds_nothing(tmp_path, folders, capsys):
    before = [contents(folder) for folder in folders]
    assert built(folders, "buf_2", "decap_4", "nothing_1") == 1
    assert "no cell nothing_1" in refusal(capsys)
    assert [contents(folder) for folder in folders] == before


def test_finished_build_moves_every_view_in(tmp_path, folders, capsys):
    views, layouts = folders
    (views / "mag" / "elkora__buf_2.mag").write_text("an earlier build\n")
    assert built(folders, "buf_2") == 0
    assert "elkora__buf_2:" in capsys.readouterr().out
    assert (views / "mag" / "elkora__buf_2.mag").read_text().startswith("magic\n")
    assert (layouts / "elkora__buf_2.gds").read_bytes().startswith(b"\x00\x06\x00\x02")
    assert (views / "lib").is_dir() and (views / "lef" / "elkora_hv.tlef").exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gds", "views"]


def test_signoff_form_with_a_relative_views_folder(tmp_path):
    shutil.copytree(ROOT / "views", tmp_path / "views")
    broken = tech_copy(tmp_path, lambda data: data["rules"]["CO"].update(width=8))
    before = contents(tmp_path / "views")
    process = subprocess.run([sys.executable, "-m", "elkora.build", "--views", "views", "--gds", "gds",
                              "--tech", str(broken)], cwd=tmp_path, capture_output=True, text=True)
    assert process.returncode == 1
    assert len(process.stderr.splitlines()) == 1 and process.stderr.startswith("build: ")
    assert contents(tmp_path / "views") == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sky130A.json", "views"]


# BAD INPUT

def test_zero_rule_is_refused_in_one_line(tmp_path, folders, capsys):
    broken = tech_copy(tmp_path, lambda data: data["rules"]["CO"].update(width=0))
    assert built(folders, "--tech", str(broken)) == 1
    assert refusal(capsys) == f"build: {broken}: rule CO.width is 0, not a positive length"


def test_missing_and_garbled_tech_files_are_refused(tmp_path, folders, capsys):
    assert built(folders, "--tech", str(tmp_path / "absent.json")) == 1
    assert "absent.json: no such technology file" in refusal(capsys)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"version": 2, "layers": {')
    assert built(folders, "--tech", str(garbled)) == 1
    assert "garbled.json: not valid JSON" in refusal(capsys)
    listed = tech_copy(tmp_path, lambda data: data.update(layers=list(data["layers"].values())))
    assert built(folders, "--tech", str(listed)) == 1
    assert "layers is a list, not an object" in refusal(capsys)


def test_missing_and_garbled_templates_are_refused(tmp_path, folders, capsys):
    assert built(folders, "--template", str(tmp_path / "absent.toml")) == 1
    assert "absent.toml: no such template file" in refusal(capsys)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[site\nwidth = = 0.48\n")
    assert built(folders, "--template", str(garbled)) == 1
    assert "garbled.toml: not valid TOML" in refusal(capsys)


def test_zero_mcon_pitch_is_refused(tmp_path, folders, capsys):
    path = template_copy(tmp_path, "mcon_pitch = 0.48", "mcon_pitch = 0")
    assert built(folders, "--template", str(path)) == 1
    assert refusal(capsys) == f"build: {path}: rails.mcon_pitch is 0, not a positive length"


def test_missing_schematic_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells" / "inv_1").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "inv_1" / "inv_1.py", tmp_path / "cells" / "inv_1")
    monkeypatch.setattr(build, "ROOT", tmp_path)
    assert build.main(["inv_1", "--views", str(tmp_path / "views"), "--gds", str(tmp_path / "gds")]) == 1
    assert "inv_1.sp: no such schematic" in refusal(capsys)
    assert [path.name for path in tmp_path.iterdir()] == ["cells"]


def test_unknown_cell_is_refused(folders, capsys):
    assert built(folders, "nothing_1") == 1
    assert refusal(capsys) == f"build: no cell nothing_1 under {ROOT / 'cells'}"


def test_metal_without_a_route_direction_is_refused(tmp_path, folders, capsys):
    broken = tech_copy(tmp_path, lambda data: data["rules"]["ROUTE"]["directions"].pop("M3"))
    before = [contents(folder) for folder in folders]
    assert built(folders, "--tech", str(broken)) == 1
    assert refusal(capsys) == "build: ROUTE gives no direction for M3"
    assert [contents(folder) for folder in folders] == before
