import json
import os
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

def test_failing_build_leaves_the_views_as_they_were(tmp_path, folders):
    narrow = tech.load(tech_copy(tmp_path, lambda data: data["rules"]["CO"].update(width=8)))
    before = [contents(folder) for folder in folders]
    with pytest.raises(ValueError, match="elkora__diode_2"):
        build.build(build.cell_names(), narrow, template.load(), *folders)
    assert [contents(folder) for folder in folders] == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gds", "sky130A.json", "views"]

    # The same rule lets buf_2, the first cell, be built, and it differs from the committed one.
    build.build(["buf_2"], narrow, template.load(), *folders)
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
    assert refusal(capsys) == f"build: {broken}: metal M3 has no ROUTE direction"
    assert [contents(folder) for folder in folders] == before


# WHAT THE TECHNOLOGY CHECK REFUSES

def via1_number(number):
    return lambda data: data["layers"]["VIA2"].update(number=number)


def ndiff_enclosure(value):
    return lambda data: data["rules"]["NDIFF"].update(COenclosure=value)


def techlib(name):
    return lambda data: data["technology"].update(techlib=name)


@pytest.mark.parametrize("change, reason", [
    (via1_number(69), "layer VIA2 is 69/44, but the kit writes via1 on 68/44"),
    (via1_number(67), "layer VIA2 is 67/44"),
    (ndiff_enclosure(0), "rule NDIFF.COenclosure is 0 um, but the kit's licon.5a is 0.04 um"),
    (ndiff_enclosure(3.5), "rule NDIFF.COenclosure is 0.035 um"),
    (ndiff_enclosure(4.5), "rule NDIFF.COenclosure is 0.045 um"),
    (techlib("nokit"), "techlib is 'nokit', but the kit compared with is sky130A"),
    (lambda data: data["rules"]["CO"].update(width=8), "rule CO.width is 0.08 um, but the kit's licon.1 is 0.17 um"),
], ids=["via1_69", "via1_67", "enclosure_0", "enclosure_0.035", "enclosure_0.045", "nokit", "licon_0.08"])
def test_build_refuses_what_the_tech_check_refuses(tmp_path, folders, change, reason, capsys):
    path = tech_copy(tmp_path, change)
    problems = tech.check(path)
    assert len(problems) == 1 and reason in problems[0], problems
    before = [contents(folder) for folder in folders]
    assert built(folders, "--tech", str(path)) == 1
    assert refusal(capsys) == f"build: {problems[0]}"
    assert [contents(folder) for folder in folders] == before


def test_build_takes_the_file_the_tech_check_passes(tmp_path, folders, capsys):
    path = tech_copy(tmp_path, ndiff_enclosure(4))
    assert tech.check(path) == []
    assert built(folders, "inv_1", "--tech", str(path)) == 0
    assert "elkora__inv_1:" in capsys.readouterr().out


def test_many_problems_are_refused_in_one_line(tmp_path, folders, capsys):
    path = tech_copy(tmp_path, lambda data: data["technology"].update(gamma=10))
    problems = tech.check(path)
    assert len(problems) > 3
    assert built(folders, "--tech", str(path)) == 1
    line = refusal(capsys)
    assert line.startswith(f"build: {path}: gamma is 10, not 100")
    assert line.endswith(f"and {len(problems) - 3} more, which python -m elkora.tech check lists")


def test_build_without_pdk_root_is_refused(folders, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    before = [contents(folder) for folder in folders]
    assert built(folders) == 1
    assert refusal(capsys) == "build: PDK_ROOT is not set"
    assert [contents(folder) for folder in folders] == before


# INVERTED TEMPLATE BANDS

@pytest.mark.parametrize("old, new, message", [
    ("bottom = 0.35", "bottom = 1.735", "hvntm.bottom at 1.735 um lies above hvntm.top at 1.73 um"),
    ("nsdm_bottom = 0.21", "nsdm_bottom = 1.89", "implant.nsdm_bottom at 1.89 um lies above nwell.bottom at 1.885 um"),
])
def test_inverted_band_names_its_key_and_the_cell(tmp_path, folders, old, new, message, capsys):
    path = template_copy(tmp_path, old, new)
    before = [contents(folder) for folder in folders]
    assert built(folders, "--template", str(path)) == 1
    assert refusal(capsys) == f"build: {path}: elkora__{build.cell_names()[0]}: {message}"
    assert [contents(folder) for folder in folders] == before


def test_band_of_no_height_is_not_inverted(tmp_path):
    rows = template.load(template_copy(tmp_path, "bottom = 0.35", "bottom = 1.73"))
    cell = rows.new_cell("elkora__case_1", 1, tech.load())
    assert [shape.rect.height for shape in cell.shapes if shape.layer == "HVNTM"] == [0]


# FAULT BUILT WITHOUT THE CHECK

def test_fault_script_draws_a_file_the_build_refuses(tmp_path):
    for folder in ("elkora", "cells", "tech", "template", "views"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tests" / "faults").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "faults" / "build_unchecked.py", tmp_path / "tests" / "faults")
    patched = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "li_space_narrow.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    committed = contents(tmp_path / "views")

    refused = subprocess.run([sys.executable, "-m", "elkora.build", "--views", "views"], cwd=tmp_path,
                             capture_output=True, text=True)
    assert refused.returncode == 1
    assert refused.stderr == f"build: {tmp_path}/tech/sky130A.json: rule M1.space is 0.14 um, but the kit's li.3 is 0.17 um\n"
    assert contents(tmp_path / "views") == committed

    drawn = subprocess.run([sys.executable, "tests/faults/build_unchecked.py", "--views", "views"], cwd=tmp_path,
                           capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    assert (tmp_path / "build" / "gds" / "elkora__inv_1.gds").exists()
    assert contents(tmp_path / "views")["mag/elkora__inv_1.mag"] != committed["mag/elkora__inv_1.mag"]


# MAKE VIEWS
# Extraction and characterisation are stood in for by scripts that pass or fail on demand; the layout step is the
# real build of a copy of the project. The stand-in Python refuses pip, because an install target run in the copy
# would point the test's own venv at the copy.

FAKE_SIGNOFF = """#!/bin/sh
echo "$@" > extract.args
test -f build/views/cdl/elkora__inv_1.cdl || exit 3
exit $EXTRACT_EXIT
"""

FAKE_PYTHON = """#!/bin/sh
if [ "$1 $2" = "-m pip" ]; then
    echo "no pip in this test" >&2
    exit 1
fi
if [ "$1 $2" = "-m elkora.characterise" ]; then
    mkdir -p build/views/lib && echo "library (elkora__tt_025C_3v30) {}" > build/views/lib/elkora__tt_025C_3v30.lib
    exit $CHARACTERISE_EXIT
fi
exec PYTHON "$@"
"""


def script(path, text):
    path.write_text(text)
    path.chmod(0o755)
    return path


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    for folder in ("elkora", "cells", "tech", "template", "views", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, copy / name)
    (copy / "views" / "mag" / "elkora__inv_1.mag").write_text("an earlier layout\n")
    return copy


def make_views(project, extract, characterise):
    tools = project.parent
    signoff = script(tools / "signoff", FAKE_SIGNOFF)
    python = script(tools / "python3", FAKE_PYTHON.replace("exec PYTHON", f"exec {sys.executable}"))
    environment = {**os.environ, "EXTRACT_EXIT": str(extract), "CHARACTERISE_EXIT": str(characterise)}
    return subprocess.run(["make", "--no-print-directory", "-C", str(project), "-o", "install", "views",
                           f"SIGNOFF={signoff}", f"PYTHON={python}"], env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("extract, characterise", [(1, 0), (0, 1)], ids=["extraction", "characterisation"])
def test_failing_step_of_make_views_leaves_views_as_they_were(project, extract, characterise):
    before = contents(project / "views")
    done = make_views(project, extract, characterise)
    assert done.returncode != 0
    assert (project / "build" / "views" / "mag" / "elkora__inv_1.mag").read_text().startswith("magic\n")
    assert contents(project / "views") == before


def test_make_views_extracts_against_the_built_cdl_and_copies_at_the_end(project):
    done = make_views(project, 0, 0)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (project / "extract.args").read_text().split() == ["extract", "signoff/elkora.toml", "-D",
                                                              "cdl=build/views/cdl"]
    views = contents(project / "views")
    assert views["mag/elkora__inv_1.mag"] == (ROOT / "views" / "mag" / "elkora__inv_1.mag").read_bytes()
    assert views["lib/elkora__tt_025C_3v30.lib"].startswith(b"library (elkora__tt_025C_3v30)")
