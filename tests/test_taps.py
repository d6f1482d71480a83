import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from elkora import taps
from elkora.geometry import to_um, um
from elkora.taps import TapError

ROOT = Path(__file__).resolve().parent.parent
PLATFORM_CONFIG = ROOT / "platform" / "elkora_hv" / "config.mk"


@pytest.fixture(scope="module")
def geometry():
    return taps.row_geometry()


def model(geometry, rows, length, distance):
    return [[to_um(x) for x in taps.tapcell_columns(row, rows, um(length), um(distance), geometry)]
            for row in range(rows)]


def test_inner_rows_alternate_between_d_and_2d(geometry):
    every_d = [14.4, 28.8, 43.2, 57.6, 72.0, 86.4]
    assert model(geometry, 5, 100.8, 14.4) == [every_d, [28.8, 57.6, 86.4], [14.4, 43.2, 72.0],
                                               [28.8, 57.6, 86.4], every_d]


def test_distance_off_the_site_grid_rounds_d_and_2d_down_apart(geometry):
    columns = model(geometry, 3, 100.8, 14.7)
    assert columns[0] == [14.4, 28.8, 43.2, 57.6, 72.0, 86.4]
    assert columns[1] == [29.28, 58.56, 87.84]


def test_narrow_block_leaves_odd_rows_without_a_tap(geometry):
    columns = model(geometry, 5, 28.8, 14.4)
    assert columns[1] == columns[3] == []
    assert taps.worst_distance(14.4, 5, 28.8, geometry).distance <= taps.LATCH_UP  # the neighbours' taps reach


def test_block_shorter_than_one_distance_gets_no_tap(geometry):
    assert taps.worst_distance(14.4, 4, 14.4, geometry).distance == math.inf


def test_plan_distance_is_derived(geometry):
    assert taps.derive_distance(geometry=geometry) == 14.4


def test_worst_point_is_a_row_start(geometry):
    worst = taps.worst_case(14.4, geometry)
    assert worst.x == pytest.approx(0.15, abs=1e-9)       # the diffusion keep-out
    assert worst.along == pytest.approx(14.49, abs=1e-9)  # contact centre at d + 0.24
    assert worst.distance == pytest.approx(math.hypot(14.49, 1.855), abs=1e-9)


def test_next_site_is_refused(geometry):
    with pytest.raises(TapError, match=r"15\.08"):
        taps.checked_distance(14.88, geometry=geometry)


def test_limit_is_held_to_the_hundredth(geometry):
    with pytest.raises(TapError):
        taps.checked_distance(14.88, limit=15.08, geometry=geometry)
    assert taps.checked_distance(14.88, limit=15.09, geometry=geometry) == 14.88


def test_platform_passes_the_derived_distance(geometry):
    found = re.search(r"^export TAP_DISTANCE\s*=\s*([0-9.]+)\s*$", PLATFORM_CONFIG.read_text(), re.M)
    assert found, f"{PLATFORM_CONFIG} gives tapcell no TAP_DISTANCE"
    assert float(found.group(1)) == taps.derive_distance(geometry=geometry)


@pytest.mark.parametrize("distance, rows, length", [(14.4, 5, 100.8), (14.7, 6, 60.48), (14.4, 4, 28.8)])
def test_model_matches_openroad_tapcell(tmp_path, geometry, distance, rows, length):
    site, height = to_um(geometry.site), to_um(geometry.height)
    (tmp_path / "tap.lef").write_text(
        f"VERSION 5.8 ;\nSITE row\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {site} BY {height} ;\nEND row\n"
        f"MACRO tap\n  CLASS CORE ;\n  SIZE {to_um(geometry.tap_width)} BY {height} ;\n  SYMMETRY X Y ;\n"
        f"  SITE row ;\nEND tap\nEND LIBRARY\n")
    (tmp_path / "top.v").write_text("module top (); endmodule\n")
    (tmp_path / "taps.tcl").write_text(
        "read_lef tap.lef\nread_verilog top.v\nlink_design top\n"
        f"initialize_floorplan -die_area {{0 0 {length} {rows * height}}} "
        f"-core_area {{0 0 {length} {rows * height}}} -site row\n"
        f"tapcell -distance {distance} -tapcell_master tap\n"
        "foreach inst [[ord::get_db_block] getInsts] { puts \"TAP [$inst getLocation]\" }\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", "taps.tcl"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    placed = [[] for _ in range(rows)]
    for x, y in re.findall(r"^TAP (\d+) (\d+)$", run.stdout, re.MULTILINE):
        placed[round(int(y) / 1000 / height)].append(int(x) / 1000)
    assert [sorted(row) for row in placed] == model(geometry, rows, length, distance)


# COMMAND LINE

def refusal(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("taps: ")
    return lines[0]


def test_derived_distance_is_printed(capsys):
    assert taps.main([]) == 0
    assert capsys.readouterr().out.startswith("tapcell -distance 14.4: worst diffusion 14.608 um")


def test_given_distance_is_checked(capsys):
    assert taps.main(["--distance", "14.4"]) == 0
    assert capsys.readouterr().out.startswith("tapcell -distance 14.4:")
    for distance in ("14.88", "20"):
        assert taps.main(["--distance", distance]) == 1
        assert "over 15.0 um" in refusal(capsys)


@pytest.mark.parametrize("distance, says", [
    ("0", "-distance 0.0 is not a positive length"),
    ("-1", "-distance -1.0 is not a positive length"),
    ("nan", "-distance nan is not a positive length"),
    ("14.401", "-distance 14.401 is off the 5 nm grid"),
    ("0.475", "a distance of 0.475 um is under one site"),
])
def test_distance_that_is_no_length_is_refused(distance, says, capsys):
    assert taps.main(["--distance", distance]) == 1
    assert refusal(capsys) == f"taps: {says}"


def test_bad_tech_and_template_are_refused(tmp_path, capsys):
    assert taps.main(["--tech", str(tmp_path / "absent.json")]) == 1
    assert "absent.json: no such technology file" in refusal(capsys)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[site\n")
    assert taps.main(["--template", str(garbled)]) == 1
    assert "garbled.toml: not valid TOML" in refusal(capsys)


@pytest.mark.parametrize("old, new, says", [
    ("mcon_pitch = 0.48", "mcon_pitch = 0", "rails.mcon_pitch is 0, not a positive length"),
    ("diffusion = 0.15 ", "diffusion = -0.15 ", "keepout.diffusion is -0.15, a negative length"),
])
def test_template_value_past_its_limit_is_refused(tmp_path, old, new, says, capsys):
    text = (ROOT / "template" / "elkora_hv.toml").read_text()
    assert old in text
    path = tmp_path / "elkora_hv.toml"
    path.write_text(text.replace(old, new, 1))
    assert taps.main(["--template", str(path)]) == 1
    assert refusal(capsys) == f"taps: {path}: {says}"


def test_runs_as_module():
    process = subprocess.run([sys.executable, "-m", "elkora.taps", "--distance", "14.88"], capture_output=True,
                             text=True)
    assert process.returncode == 1 and process.stdout == ""
    assert len(process.stderr.splitlines()) == 1 and "over 15.0 um" in process.stderr
