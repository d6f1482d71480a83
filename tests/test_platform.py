import os
import re
import subprocess
from glob import glob
from pathlib import Path

import pytest

from elkora import build, template
from elkora.geometry import to_um

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = ROOT / "platform" / "elkora_hv"
PREFIX = "elkora__"
EQ4 = ROOT / "blocks" / "eq4" / "config.mk"
PARITY4 = ROOT / "tests" / "cases" / "parity4" / "config.mk"
PARITY4_UTILIZATION = ROOT / "tests" / "cases" / "parity4_utilization" / "config.mk"


def settings(path):
    """{NAME: value} of the export lines of a config.mk, continuation lines joined."""
    text = re.sub(r"\\\n", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        matched = re.match(r"\s*export\s+(\w+)\s*(\?=|\+=|:=|=)\s*(.*)$", line)
        if matched:
            name, how, value = matched.groups()
            found[name] = f"{found.get(name, '')} {value}".strip() if how == "+=" else value.strip()
    return found


def expand(value, config):
    places = {"PLATFORM_DIR": str(PLATFORM), "ELKORA_HOME": str(ROOT), "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
              "ADDITIONAL_LIBS": "", "ADDITIONAL_GDS": "", "CORNER": config["CORNER"]}
    value = re.sub(r"\$\((\w+)\)", lambda name: places.get(name.group(1), name.group(0)), value)
    return re.sub(r"\$\(wildcard ([^)]*)\)", r"\1", value)


@pytest.fixture(scope="module")
def config():
    return settings(PLATFORM / "config.mk")


def test_config_names_only_library_cells(config):
    built = {PREFIX + name for name in build.cell_names()}
    named = {word for value in config.values() for word in value.split() if re.fullmatch(rf"{PREFIX}\w+", word)}
    assert named, "config.mk names no cell"
    assert named <= built, f"config.mk names cells the library lacks: {sorted(named - built)}"


def test_config_names_the_row_cells_it_must(config):
    assert config["TAP_CELL_NAME"] == f"{PREFIX}tap_1"
    assert config["TIEHI_CELL_AND_PORT"].split() == [f"{PREFIX}tiehilo_1", "HI"]
    assert config["TIELO_CELL_AND_PORT"].split() == [f"{PREFIX}tiehilo_1", "LO"]
    assert config["FILL_CELLS"].split()[-1] == f"{PREFIX}fill_1"


def test_config_files_exist(config):
    makefile = (ROOT / "Makefile").read_text()
    for name, value in config.items():
        for word in expand(value, config).split():
            if "/" not in word or "(" in word or ")" in word:
                continue
            relative = Path(word).relative_to(ROOT) if word.startswith(str(ROOT)) else None
            if relative and relative.parts[0] == "build":
                # Generated: the GDS by make cells, the merged LEF by the Makefile's own rule.
                made = relative.parts[1] == "gds" or str(relative) in makefile
                assert made, f"{name}: nothing makes {relative}"
            elif "*" in word:
                assert glob(word), f"{name}: {word} matches no file"
            else:
                assert Path(word).exists(), f"{name}: {word} does not exist"


def test_tracks_follow_the_template():
    rows = template.load()
    tracks = {}
    for line in (PLATFORM / "make_tracks.tcl").read_text().splitlines():
        words = line.split()
        if words[:1] == ["make_tracks"]:
            tracks[words[1]] = {words[index].lstrip("-"): float(words[index + 1]) for index in range(2, len(words), 2)}
    vertical = (rows.get("tracks", "vertical_offset"), rows.get("tracks", "vertical_pitch"))
    horizontal = (rows.get("tracks", "horizontal_offset"), rows.get("tracks", "horizontal_pitch"))
    for layer in ("li1", "met1", "met2"):
        assert (tracks[layer]["x_offset"], tracks[layer]["x_pitch"]) == vertical, layer
        assert (tracks[layer]["y_offset"], tracks[layer]["y_pitch"]) == horizontal, layer


def test_cells_can_sit_in_flipped_rows():
    # Rows alternate R0 and MX, and tapcell and the placers put a master in an MX row only with X symmetry.
    for path in sorted((ROOT / "views" / "lef").glob(f"{PREFIX}*.lef")):
        symmetry = re.search(r"^\s*SYMMETRY\s+([^;]*);", path.read_text(), re.MULTILINE)
        assert symmetry and "X" in symmetry.group(1).split(), f"{path.name} cannot be flipped into an MX row"


def run_flow(tmp_path, config, stage, *overrides):
    """Output and exit code of the Makefile's flow target for one block, run into tmp_path on two cores."""
    block = config.parent.name
    command = ["make", "--no-print-directory", "-C", str(ROOT), "flow", f"BLOCK={block}", f"BLOCK_CONFIG={config}",
               f"BLOCK_DIR={tmp_path / block}", f"BLOCK_STAGE={stage}", "NUM_CORES=2", *overrides]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return done.stdout, done.returncode


def test_block_without_spares_is_routed(tmp_path):
    output, code = run_flow(tmp_path, PARITY4, "route")
    assert code == 0, output[-3000:]
    assert "keep_spares: 0 elkora__spare_1 kept" in output
    assert (tmp_path / "parity4" / "5_route.odb").exists()


def test_block_floorplanned_from_utilization_is_routed(tmp_path):
    output, code = run_flow(tmp_path, PARITY4_UTILIZATION, "route")
    assert code == 0, output[-3000:]
    rows = template.load()
    site, height = to_um(rows.site), to_um(rows.height)
    sized = re.search(r"core_area: .* (\d+) rows of (\d+) sites, CORE_AREA (\S+) (\S+) (\S+) (\S+),", output)
    assert sized, "core_area.tcl did not size the core"
    row_count, site_count = int(sized.group(1)), int(sized.group(2))
    left, bottom, right, top = (float(value) for value in sized.groups()[2:])
    assert left / site == pytest.approx(round(left / site)) and bottom / height == pytest.approx(round(bottom / height))
    assert (right - left) == pytest.approx(site_count * site) and (top - bottom) == pytest.approx(row_count * height)
    assert f"Added {row_count} rows of {site_count} site" in output
    assert "rowcells: no free run" not in output
    assert (tmp_path / "parity4_utilization" / "5_route.odb").exists()


def test_block_is_synthesised_at_its_corner_and_timed_at_three(tmp_path):
    output, code = run_flow(tmp_path, EQ4, "floorplan", "CORNER=ss_100C_3v00")
    assert code == 0, output[-3000:]
    library = ROOT / "views" / "lib"
    assert re.findall(r"abc .*-liberty (\S+)", output) == [str(library / "elkora__ss_100C_3v00.lib")]
    timed = set(re.findall(r"read_liberty -corner (\S+) (\S+)", output))
    assert timed == {(corner, str(library / f"elkora__{corner}.lib"))
                     for corner in ("tt_025C_3v30", "ss_100C_3v00", "ff_n40C_3v60")}
    assert "keep_spares: 2 elkora__spare_1 kept" in output


@pytest.mark.parametrize("setting", ["CORNER=nocorner", "CORNERS=tt_025C_3v30 nocorner"])
def test_unknown_corner_stops_the_flow(tmp_path, setting):
    output, code = run_flow(tmp_path, PARITY4, "floorplan", setting)
    assert code != 0
    assert "no Liberty for corner nocorner" in output


def test_antenna_repair_places_diodes_where_the_rules_are_tight(tmp_path):
    # Ratios a hundredth of the kit's make several of the comparator's nets break the rule, so repair_antennas
    # must insert elkora__diode_2 and leave none broken after detailed routing.
    tight = tmp_path / "elkora_hv.tlef"
    text = (ROOT / "views" / "lef" / "elkora_hv.tlef").read_text()
    scaled = re.sub(r"(ANTENNADIFFSIDEAREARATIO PWL )\((.*)\) ;", lambda match: match.group(1) + "( " + " ".join(
        f"( {x} {float(y) / 100:g} )" for x, y in re.findall(r"\( (\S+) (\S+) \)", match.group(2))) + " ) ;", text)
    assert scaled.count("ANTENNADIFFSIDEAREARATIO") == 5 and scaled != text
    tight.write_text(scaled)
    output, code = run_flow(tmp_path, EQ4, "all", f"TECH_LEF={tight}")
    assert code == 0, output[-3000:]
    inserted = sum(int(count) for count in re.findall(r"GRT-0015\] Inserted (\d+) diodes", output))
    assert inserted > 0
    # The final cell report counts the eight port diodes and the repair's.
    assert re.findall(r"Antenna cell\s+(\d+)", output)[-1] == str(8 + inserted)
    # The last check_antennas, after detailed routing, finds no net broken.
    assert re.findall(r"ANT-0002\] Found (\d+) net violations", output)[-1] == "0"
