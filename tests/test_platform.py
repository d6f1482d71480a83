import os
import re
import subprocess
from glob import glob
from pathlib import Path

import pytest

from elkora import build, platform, tech, template
from elkora.geometry import to_um
from elkora.platform import PlatformError

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = ROOT / "platform" / "elkora_hv"
PREFIX = "elkora__"
EQ4 = ROOT / "blocks" / "eq4" / "config.mk"
PARITY4 = ROOT / "tests" / "cases" / "parity4" / "config.mk"
PARITY4_UTILIZATION = ROOT / "tests" / "cases" / "parity4_utilization" / "config.mk"


def settings(path):
    """{NAME: value} of the assignments of a config.mk, continuation lines joined. Where both branches of a
    conditional set a name, the later one, the repository's views, is kept."""
    text = re.sub(r"\\\n", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        matched = re.match(r"\s*(?:export\s+)?(\w+)\s*(\?=|\+=|:=|=)\s*(.*)$", line)
        if matched:
            name, how, value = matched.groups()
            found[name] = f"{found.get(name, '')} {value}".strip() if how == "+=" else value.strip()
    return found


def expand(value, config):
    places = {"PLATFORM_DIR": str(PLATFORM), "ELKORA_HOME": str(ROOT), "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
              "ADDITIONAL_LIBS": "", "ADDITIONAL_GDS": "", "CORNER": config["CORNER"]}

    def lookup(name):
        return places.get(name.group(1), config.get(name.group(1), name.group(0)))

    for _ in range(4):
        value = re.sub(r"\$\((\w+)\)", lookup, value)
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


# GLOBAL ROUTE

def fastroute_problems(tmp_path, config, *changes):
    text = platform.FASTROUTE.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "fastroute.tcl"
    path.write_text(text)
    route = platform.read_fastroute(path, config)
    return platform.check_fastroute(route, config["MIN_ROUTING_LAYER"], config["MAX_ROUTING_LAYER"],
                                    platform.routing_stack(tech.load()))


def test_fastroute_routes_and_adjusts_the_layers_of_config(config):
    assert (config["MIN_ROUTING_LAYER"], config["MAX_ROUTING_LAYER"]) == ("met1", "met4")
    assert platform.routing_stack(tech.load()) == ["li1", "met1", "met2", "met3", "met4"]
    route = platform.read_fastroute(platform.FASTROUTE, config)
    assert route == (("met1", "met4"), ((("met1", "met4"), 0.2),))
    assert platform.check_fastroute(route, "met1", "met4", platform.routing_stack(tech.load())) == []


@pytest.mark.parametrize("command", ["set_routing_layers", "set_global_routing_layer_adjustment"])
@pytest.mark.parametrize("end, layer, expected", [
    ("MIN_ROUTING_LAYER", "li1", "li1-met4"),
    ("MAX_ROUTING_LAYER", "met5", "met1-met5"),
])
def test_fastroute_one_layer_past_either_end_fails(tmp_path, config, command, end, layer, expected):
    line = next(line for line in platform.FASTROUTE.read_text().splitlines() if line.startswith(command))
    problems = fastroute_problems(tmp_path, config, (line, line.replace(f"$::env({end})", layer)))
    what = "signal layers" if command == "set_routing_layers" else "adjustment on"
    assert problems == [f"{what} {expected}, but config.mk sets met1-met4"]


def test_fastroute_upside_down_range_fails(tmp_path, config):
    problems = fastroute_problems(tmp_path, config, (
        "-signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)",
        "-signal $::env(MAX_ROUTING_LAYER)-$::env(MIN_ROUTING_LAYER)"))
    assert problems == ["signal layers met4-met1, but config.mk sets met1-met4"]


@pytest.mark.parametrize("value, passes", [("0", True), ("0.99", True), ("-0.01", False), ("1", False)])
def test_fastroute_adjustment_is_at_least_0_and_under_1(tmp_path, config, value, passes):
    problems = fastroute_problems(tmp_path, config, ("MAX_ROUTING_LAYER) 0.2", f"MAX_ROUTING_LAYER) {value}"))
    assert problems == ([] if passes else [f"adjustment {float(value):g} on met1-met4 is not at least 0 and under 1"])


def test_fastroute_without_adjustment_fails(tmp_path, config):
    line = next(line for line in platform.FASTROUTE.read_text().splitlines()
                if line.startswith("set_global_routing_layer_adjustment"))
    assert fastroute_problems(tmp_path, config, (line + "\n", "")) == ["no layer adjustment"]


@pytest.mark.parametrize("bottom, top, problem", [
    ("li1", "met5", "config.mk's routing layer met5 is not one of li1 met1 met2 met3 met4"),
    ("met4", "met1", "config.mk's routing layers met4 and met1 are upside down"),
])
def test_config_routing_layers_outside_the_stack_fail(config, bottom, top, problem):
    route = platform.read_fastroute(platform.FASTROUTE, {**config, "MIN_ROUTING_LAYER": bottom,
                                                         "MAX_ROUTING_LAYER": top})
    assert problem in platform.check_fastroute(route, bottom, top, platform.routing_stack(tech.load()))


@pytest.mark.parametrize("change, message", [
    (("$::env(MAX_ROUTING_LAYER) 0.2", "$::env(MAX_ROUTING_LAYER) high"), "high is not a number"),
    (("$::env(MAX_ROUTING_LAYER) 0.2", "$::env(TOP_LAYER) 0.2"), "nothing sets TOP_LAYER"),
    (("set_routing_layers -signal", "set_routing_layers -clock"), "not read: set_routing_layers -clock"),
    (("set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)", "set_routing_layers"),
     "not read: set_routing_layers"),
    (("set_routing_layers -signal", "set_routing_layers -signal met1-met4\nset_routing_layers -signal"),
     "a second set_routing_layers -signal"),
    (("-signal $::env(MIN_ROUTING_LAYER)-", "-signal $::env(MIN_ROUTING_LAYER)--"), "not a layer or a range of two"),
])
def test_garbled_fastroute_fails(tmp_path, config, change, message):
    with pytest.raises(PlatformError, match=re.escape(message)):
        fastroute_problems(tmp_path, config, change)


def test_fastroute_without_signal_layers_fails(tmp_path, config):
    path = tmp_path / "fastroute.tcl"
    path.write_text("set_global_routing_layer_adjustment met1-met4 0.2\n")
    with pytest.raises(PlatformError, match="no set_routing_layers -signal"):
        platform.read_fastroute(path, config)


def test_missing_fastroute_fails(tmp_path, config):
    with pytest.raises(PlatformError, match="no such global-route script"):
        platform.read_fastroute(tmp_path / "fastroute.tcl", config)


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
    assert "keep_spares: 0 spare cells kept" in output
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
    assert "keep_spares: 9 spare cells kept" in output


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


# BLOCK INPUTS

def make_block(*settings, environment=None):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "block", *settings],
                          env=environment or os.environ, capture_output=True, text=True)


def without_pdk_root():
    return {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}


@pytest.mark.parametrize("settings, environment, message", [
    (["BLOCK=nosuch"], None, f"no block nosuch: {ROOT}/blocks/nosuch/config.mk is missing"),
    ([], without_pdk_root(), "PDK_ROOT is not set"),
    (["PDK_ROOT="], None, "PDK_ROOT is not set"),
    (["PDK_ROOT=/nokit"], None, "no sky130A kit under PDK_ROOT (/nokit)"),
], ids=["block", "pdk_root_unset", "pdk_root_empty", "pdk_root_without_kit"])
def test_block_refuses_before_anything_is_built(settings, environment, message):
    done = make_block(*settings, environment=environment)
    assert done.returncode != 0
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].endswith(f"*** {message}.  Stop."), lines


def test_block_inputs_of_the_comparator_pass():
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "blockinputs"], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
