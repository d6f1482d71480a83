import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "library" / "elkora_hv"
EQ4 = ROOT / "blocks" / "eq4"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
RESULTS = Path("results") / "elkora_hv" / "eq4" / "base"


@pytest.fixture(scope="module")
def library():
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "library"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:]
    return LIBRARY


def outside(tmp_path, library):
    """A copy of the library and of the comparator's RTL and SDC in tmp_path, with a config.mk that names the copy."""
    platform = tmp_path / "platforms" / "elkora_hv"
    shutil.copytree(library, platform)
    design = tmp_path / "eq4"
    design.mkdir()
    for name in ("eq4.v", "constraint.sdc"):
        shutil.copy(EQ4 / name, design)
    config = EQ4.joinpath("config.mk").read_text()
    floorplan = [line for line in config.splitlines() if re.match(r"export (DIE_AREA|CORE_AREA|PLACE_DENSITY)", line)]
    assert len(floorplan) == 3, "blocks/eq4/config.mk lacks DIE_AREA, CORE_AREA or PLACE_DENSITY"
    (design / "config.mk").write_text("\n".join([
        "export DESIGN_NAME = eq4", "export PLATFORM = elkora_hv", f"export PLATFORM_DIR = {platform}",
        f"export VERILOG_FILES = {design / 'eq4.v'}", f"export SDC_FILE = {design / 'constraint.sdc'}",
        *floorplan]) + "\n")
    return platform, design / "config.mk"


def flow(tmp_path, config, target="all"):
    """Output and exit code of the flow run in tmp_path with nothing set but PATH, HOME, FLOW_HOME and PDK_ROOT."""
    assert (FLOW_HOME / "Makefile").exists(), f"no OpenROAD-flow-scripts at {FLOW_HOME}"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    # build/venv is left off PATH, so that nothing of the repository can reach the flow.
    path = os.pathsep.join(folder for folder in os.environ["PATH"].split(os.pathsep)
                           if not Path(folder).resolve().is_relative_to(ROOT))
    environment = {"PATH": path, "HOME": str(home), "FLOW_HOME": str(FLOW_HOME), "PDK_ROOT": os.environ["PDK_ROOT"]}
    done = subprocess.run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={config}", "NUM_CORES=2",
                           target], cwd=tmp_path, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=900)
    return done.stdout, done.returncode


def test_library_holds_every_view(library):
    cells = sorted(path.stem for path in (ROOT / "views" / "lef").glob("elkora__*.lef"))
    assert cells
    for folder, suffix in (("lef", ".lef"), ("gds", ".gds"), ("mag", ".mag"), ("cdl", ".cdl"), ("verilog", ".v")):
        assert sorted(path.stem for path in (library / folder).glob(f"elkora__*{suffix}")) == cells, folder
    corners = sorted(path.name for path in (ROOT / "views" / "lib").glob("elkora__*.lib"))
    assert sorted(path.name for path in (library / "lib").glob("*.lib")) == corners
    assert (library / "lef" / "elkora_hv.tlef").read_text() == (ROOT / "views" / "lef" / "elkora_hv.tlef").read_text()
    merged = (library / "lef" / "elkora_hv_merged.lef").read_text()
    assert sorted(re.findall(r"^MACRO (\S+)", merged, re.MULTILINE)) == cells
    for path in (ROOT / "platform" / "elkora_hv").iterdir():
        assert (library / path.name).read_text() == path.read_text(), path.name


def test_comparator_is_routed_from_a_copy_of_the_library(tmp_path, library):
    platform, config = outside(tmp_path, library)
    output, code = flow(tmp_path, config)
    assert code == 0, output[-3000:]
    assert (tmp_path / RESULTS / "6_final.gds").stat().st_size > 0
    assert str(ROOT) not in output, "the flow read a file of the repository"
    timed = set(re.findall(r"read_liberty -corner \S+ (\S+)", output))
    assert timed == {str(platform / "lib" / f"elkora__{corner}.lib")
                     for corner in ("tt_025C_3v30", "ss_100C_3v00", "ff_n40C_3v60")}


@pytest.mark.parametrize("missing, message", [
    ("lib/elkora__ss_100C_3v00.lib", "no Liberty for corner ss_100C_3v00 in {platform}/lib"),
    ("lef/elkora_hv.tlef", "no Liberty for corner"),
])
def test_library_missing_a_view_stops_the_flow(tmp_path, library, missing, message):
    platform, config = outside(tmp_path, library)
    (platform / missing).unlink()
    output, code = flow(tmp_path, config, "synth")
    assert code != 0
    assert message.format(platform=platform) in output
    assert not (tmp_path / RESULTS / "1_synth.odb").exists()
