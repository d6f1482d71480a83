import json
import subprocess
import sys
from pathlib import Path

import pytest

from elkora import characterise, models, tech
from elkora.models import ModelError, Scope

CASES = Path(__file__).parent / "cases"
WITHOUT = (CASES / "models_without_mismatch.spice").read_text()
NFET_THRESHOLD = "+ delvto = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5*(0.10*8/l+0.90)}"
NFET_TERM = "+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


def kit(root, text, **others):
    """A PDK root whose combined library is text, with other files beside it."""
    library = root / characterise.MODELS
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(text)
    for name, content in others.items():
        path = library.parent / f"{name}.spice"
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
    return root


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "elkora.models", "check", *arguments], cwd=characterise.ROOT,
                          capture_output=True, text=True)


def with_terms(text):
    text = text.replace(NFET_THRESHOLD, NFET_THRESHOLD[:-1] + NFET_TERM + "}")
    text = text.replace(".param sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 0.0",
                        ".param sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-2\n"
                        ".param sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-3")
    assert NFET_TERM in text and "= 1.2e-2" in text
    return text


# INSTALLED MODELS

def test_installed_models_carry_mismatch_terms():
    process = command()
    assert process.returncode == 0, process.stderr
    lines = process.stdout.splitlines()
    devices = json.loads(tech.DEFAULT.read_text())["devices"]
    assert len(lines) == len(devices)
    for name, entry in devices.items():
        assert sum(line.startswith(f"{name} {entry['name']}:") for line in lines) == 1, name
    found = dict(line.split(" ", 1) for line in lines)
    assert "delvto 0.0082" in found["nch_hv"] and "delvto 0.012" in found["pch_hv"]
    assert "no mismatch term in the kit" in found["ndio_hv"]


def test_threshold_term_is_the_matching_constant_over_root_area():
    library = models.Library("tt")
    devices = tech.load().devices
    for name in ("nch_hv", "pch_hv"):
        device = devices[name]
        constant = Scope(library.parameters).value(f"sw_mm_vth0_{device.model}", "test")
        assert library.mismatch(device) == {"delvto": pytest.approx(constant, rel=1e-12)}
        drawn = library.mismatch(device, {"w": 0.75, "l": 0.5, "nf": 1.0, "mult": 1.0})
        assert drawn["delvto"] == pytest.approx(constant / 0.75 ** 0.5 / 0.5 ** 0.5, rel=1e-12)


# A FILE WITHOUT THE TERMS

def test_file_without_mismatch_terms_fails(tmp_path):
    process = command("--pdk-root", str(kit(tmp_path, WITHOUT)), "--process", "tt")
    assert process.returncode == 1
    assert "nch_hv sky130_fd_pr__nfet_g5v0d10v5: no mismatch term in section tt" in process.stderr
    assert "pch_hv sky130_fd_pr__pfet_g5v0d10v5: its mismatch term (delvto) is zero" in process.stderr
    assert "ndio_hv" not in process.stderr


def test_same_file_with_the_terms_passes(tmp_path):
    lines, problems = models.check(kit(tmp_path, with_terms(WITHOUT)), ["tt"])
    assert problems == []
    assert any(line.startswith("nch_hv") and "delvto 0.0082" in line for line in lines)
    assert any(line.startswith("pch_hv") and "delvto 0.012" in line for line in lines)


def test_section_without_the_switch_fails(tmp_path):
    text = with_terms(WITHOUT).replace(".param MC_MM_SWITCH=0\n", "")
    with pytest.raises(ModelError, match="sets no MC_MM_SWITCH"):
        models.check(kit(tmp_path, text), ["tt"])


def test_device_that_the_section_does_not_define_fails(tmp_path):
    text = with_terms(WITHOUT)
    start = text.index(".subckt sky130_fd_pr__pfet_g5v0d10v5")
    end = text.index(".ends sky130_fd_pr__pfet_g5v0d10v5")
    text = text[:start] + text[end + len(".ends sky130_fd_pr__pfet_g5v0d10v5"):]
    with pytest.raises(ModelError, match="pch_hv: section tt defines no subcircuit sky130_fd_pr__pfet_g5v0d10v5"):
        models.check(kit(tmp_path, text), ["tt"])


# MISSING AND GARBLED FILES

def test_missing_library_fails(tmp_path):
    process = command("--pdk-root", str(tmp_path))
    assert process.returncode == 1
    assert "no model library" in process.stderr


def test_missing_included_file_fails(tmp_path):
    text = with_terms(WITHOUT).replace(".option scale=1.0u", '.include "parameters.spice"')
    process = command("--pdk-root", str(kit(tmp_path, text)), "--process", "tt")
    assert process.returncode == 1
    assert "parameters.spice is missing" in process.stderr


@pytest.mark.parametrize("garble, says", [
    (lambda text: text[:len(text) // 2], "no complete section"),
    (lambda text: text.replace("/sqrt(l*w*mult)}", "/sqrt(l*w*mult)", 1), "never closed"),
    (lambda text: text.replace(".ends sky130_fd_pr__pfet_g5v0d10v5", ""), "is not closed by .ends"),
    (lambda text: text.replace("level = 54 version", "level = = 54 version", 1), "stray '='"),
    (lambda text: text.replace(".lib tt\n", ".lib tt\n+ level = 54\n"), "nothing to continue"),
    (lambda text: text.replace(".option scale=1.0u", ".include parameters.spice"), "is not text"),
])
def test_garbled_file_fails(tmp_path, garble, says):
    text = garble(with_terms(WITHOUT))
    root = kit(tmp_path, text, parameters=b"\x89PNG\r\n\x1a\n\xff\xfe\x00")
    with pytest.raises(ModelError, match=says):
        models.check(root, ["tt"])
    process = command("--pdk-root", str(root), "--process", "tt")
    assert process.returncode == 1 and says in process.stderr


# EXPRESSIONS

def test_expressions_with_scale_suffixes_and_functions():
    scope = Scope({"w": 2.0}, {"area": "{w*w}"}, {"coefficient": "8.2m"})
    assert models.evaluate("{coefficient/sqrt(area)}", scope, "test") == pytest.approx(4.1e-3)
    assert models.evaluate("'-2**2 + 1meg/1k'", Scope(), "test") == pytest.approx(996)
    assert models.evaluate("{3*agauss(0,1.0,1)/2}", Scope(), "test") == pytest.approx(1.5)


@pytest.mark.parametrize("expression, says", [
    ("{nowhere*2}", "not defined"),
    ("{loop+1}", "depends on itself"),
    ("{1/(w-w)}", "division by zero"),
    ("{w >= 1 ? 2 : 3}", "can't evaluate"),
    ("{frobnicate(w)}", "unknown function"),
])
def test_expression_that_cannot_be_evaluated_fails(expression, says):
    with pytest.raises(ModelError, match=says):
        models.evaluate(expression, Scope({"w": 1.0}, {"loop": "{loop*2}"}), "test")


# CONFIGURATION

@pytest.mark.parametrize("old, new, says", [
    ("vdd = 3.3\n", "", "corner tt_025C_3v30 has no vdd"),
    ("vdd = 3.3\n", "vdd = = 3.3\n", "not valid TOML"),
])
def test_bad_corner_is_refused_in_one_line(tmp_path, monkeypatch, capsys, old, new, says):
    folder = tmp_path / "signoff"
    folder.mkdir()
    for name in ("elkora.toml", "elkora.limits.toml", "elkora_5v.limits.toml", "elkora.anchors.toml"):
        text = (characterise.ROOT / "signoff" / name).read_text()
        if name == "elkora.limits.toml":
            assert old in text
            text = text.replace(old, new, 1)
        (folder / name).write_text(text)
    monkeypatch.setattr(characterise, "CONFIGURATION", folder / "elkora.toml")
    assert models.main(["check"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [captured.err.strip()]
    assert captured.err.startswith(f"models: {folder}/elkora") and says in captured.err
