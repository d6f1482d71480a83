import json
import os
import re
import subprocess
import sys

import pytest

from elkora import tech, template
from elkora.tech import TechError


@pytest.fixture(scope="module")
def real():
    return tech.load()


def gdsii_calma_pairs():
    text = tech.kit_path().read_text()
    section = text[text.index("style gdsii"):text.index("style drc")]
    return {(int(number), int(datatype)) for number, datatype in re.findall(r"^\s*calma\s+(\d+)\s+(\d+)", section, re.M)}


def copy_with(tmp_path, change):
    data = json.loads(tech.DEFAULT.read_text())
    change(data)
    path = tmp_path / "sky130A.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def test_gds_numbers_are_the_installed_calma_lines(real):
    kit = tech.Kit(tech.kit_path())
    written = gdsii_calma_pairs()
    pins = {layer.pin for layer in real.layers.values() if layer.pin}
    numbered = [layer for layer in real.layers.values() if layer.number is not None]
    assert len(numbered) > 30
    for layer in numbered:
        pair = (layer.number, layer.datatype)
        assert pair in written, layer.name
        assert kit.calma(layer.alias, pin=layer.name in pins) == {pair}, layer.name


def test_pwell_has_no_gds_number(real):
    assert real.layer("PW").number is None
    assert not tech.Kit(tech.kit_path()).calma("pwell")
    with pytest.raises(TechError, match="PW has no GDS number"):
        real.gds("PW")


def test_rule_units_are_ten_nanometres(real):
    assert real.gamma == 100
    assert real.rule("NDIFF", "space") == 3000
    assert real.rule_um("NDIFF", "space") == pytest.approx(0.30)
    assert real.rule_um("VIA4", "width") == pytest.approx(0.32)
    assert real.device("nch_hv").min_length == tech.um(0.5)
    assert tech.to_um(tech.um(4.07)) == pytest.approx(4.07)


def test_missing_rule_is_refused(real):
    with pytest.raises(TechError, match="no rule M1.nothing"):
        real.rule("M1", "nothing")
    with pytest.raises(KeyError):
        real.rule("NOLAYER", "width")


def test_chain_walks_to_the_via_stack(real):
    assert real.chain("M1", "M5") == ["M1", "VIA1", "M2", "VIA2", "M3", "VIA3", "M4", "VIA4", "M5"]
    assert real.via_stack("M1", "M5") == ["VIA1", "VIA2", "VIA3", "VIA4"]
    assert real.via_stack("M2", "M3") == ["VIA2"]
    with pytest.raises(TechError, match="without reaching M1"):
        real.chain("M5", "M1")


def test_route_and_cell(real):
    assert real.route["pinlayer"] == "M1"
    assert real.route["directions"] == {"M1": "v", "M2": "h", "M3": "v", "M4": "h", "M5": "v"}
    assert real.rule_um("CELL", "width") == pytest.approx(0.48)
    assert real.rule_um("CELL", "height") == pytest.approx(4.07)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"version": 2, "layers": {')
    with pytest.raises(TechError, match=r"garbled\.json: not valid JSON"):
        tech.load(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(TechError, match="no such technology file"):
        tech.load(tmp_path / "absent.json")


def test_missing_top_level_key_is_refused(tmp_path):
    path = copy_with(tmp_path, lambda data: data.pop("devices"))
    with pytest.raises(TechError, match="no top-level key devices"):
        tech.load(path)


def test_check_passes_on_the_real_file():
    assert tech.check() == []
    assert tech.main(["check"]) == 0


def test_check_runs_as_module():
    done = subprocess.run([sys.executable, "-m", "elkora.tech", "check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "ok" in done.stdout


def gamma_ten(data):
    data["technology"]["gamma"] = 10


def next_broken(data):
    data["layers"]["M3"]["next"] = "VIA4"


def previous_broken(data):
    data["layers"]["VIA2"]["previous"] = "M1"


def chain_cut(data):
    data["layers"]["M3"]["next"] = ""
    data["layers"]["VIA3"]["previous"] = ""


def wrong_number(data):
    data["layers"]["M2"]["number"] = 69


def rule_off(data):
    data["rules"]["M1"]["space"] = 16


@pytest.mark.parametrize("change, message", [
    (gamma_ten, "gamma is 10"),
    (next_broken, "M3 has next VIA4, but VIA4 has previous M4"),
    (previous_broken, "VIA2 has previous M1, but M1 has next VIA1"),
    (chain_cut, "ends at M3 without reaching M5"),
    (wrong_number, "M2 is 69/20, but the kit writes metal1 on 68/20"),
    (rule_off, "M1.space is 0.16 um, but the kit's li.3 is 0.17 um"),
])
def test_check_refuses_a_faulty_copy(tmp_path, change, message, capsys):
    path = copy_with(tmp_path, change)
    tech.load(path)
    assert any(message in problem for problem in tech.check(path))
    assert tech.main(["check", str(path)]) == 1
    assert message in capsys.readouterr().out


def test_check_fails_without_the_kit_tech_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    problems = tech.check()
    assert problems and "cannot be compared with the kit" in problems[-1]
    assert tech.main(["check"]) == 1


def test_check_fails_on_an_unparsed_kit_file(tmp_path):
    kit = tmp_path / "sky130A.tech"
    kit.write_text("tech\n  format 35\nend\n")
    assert any("no types section" in problem for problem in tech.check(kit=kit))


# VALUES PAST THEIR LIMITS

def techlib(name):
    return lambda data: data["technology"].update(techlib=name)


def cell_height(value):
    return lambda data: data["rules"]["CELL"].update(height=value)


def route_grid(value):
    return lambda data: data["rules"]["ROUTE"].update(horizontalgrid=value)


def kit_grid(value):
    return lambda data: data["technology"].update(grid=value)


@pytest.mark.parametrize("change, message", [
    (techlib("nokit"), "techlib is 'nokit', but the kit compared with is sky130A"),
    (techlib(None), "techlib is None"),
    (cell_height(-407), "rule CELL.height is -407, not a positive length"),
    (cell_height(406), "rule CELL.height is 4.06 um, but the template's site.height is 4.07 um"),
    (cell_height(408), "rule CELL.height is 4.08 um"),
    (route_grid(0), "rule ROUTE.horizontalgrid is 0, not a positive length"),
    (route_grid(47), "rule ROUTE.horizontalgrid is 0.47 um, but the template's tracks.vertical_pitch is 0.48 um"),
    (route_grid(49), "rule ROUTE.horizontalgrid is 0.49 um"),
    (kit_grid(4), "technology.grid is 4 nm, but the kit's gridlimit is 5 nm"),
    (kit_grid(6), "technology.grid is 6 nm"),
])
def test_check_refuses_a_value_past_its_limit(tmp_path, change, message, capsys):
    path = copy_with(tmp_path, change)
    problems = tech.check(path)
    assert len(problems) == 1 and message in problems[0], problems
    assert tech.main(["check", str(path)]) == 1
    assert message in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (kit_grid(0), "technology.grid is 0, not a positive number"),
    (kit_grid("5"), "technology.grid is '5', not a positive number"),
    (kit_grid(float("inf")), "technology.grid is inf, not a positive number"),
    (lambda data: data["technology"].update(gamma=-100), "technology.gamma is -100, not a positive number"),
    (lambda data: data["technology"].pop("grid"), "technology has no grid"),
    (lambda data: data.update(layers=list(data["layers"].values())), "layers is a list, not an object"),
    (lambda data: data.update(rules=[]), "rules is a list, not an object"),
    (lambda data: data["rules"].update(M1=[30, 30]), "rules.M1 is a list, not an object"),
    (lambda data: data["rules"]["ROUTE"].pop("directions"), "rules.ROUTE needs a pinlayer and an object of directions"),
])
def test_unreadable_file_is_refused_in_one_line(tmp_path, change, message, capsys):
    path = copy_with(tmp_path, change)
    with pytest.raises(TechError, match=re.escape(message)):
        tech.load(path)
    assert tech.main(["check", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == f"tech: {path}: {message}\n"


def test_real_values_sit_at_their_limits(real):
    kit = tech.Kit(tech.kit_path())
    assert real.technology["techlib"] == tech.kit_name() == "sky130A"
    assert real.grid == kit.grid == 5
    assert tech.check_template(real, template.load()) == []


def test_size_of_zero_is_refused_and_an_enclosure_of_zero_accepted(tmp_path):
    assert tech.load().rule("M1", "COenclosure") == 0
    broken = tech.load(copy_with(tmp_path, lambda data: data["rules"]["CO"].update(width=0)))
    with pytest.raises(TechError, match=r"rule CO\.width is 0, not a positive length"):
        broken.rule("CO", "width")
    assert broken.rule("CO", "space") == 1700
    negative = tech.load(copy_with(tmp_path, lambda data: data["rules"]["M1"].update(COenclosure=-1)))
    with pytest.raises(TechError, match=r"rule M1\.COenclosure is -1, a negative length"):
        negative.rule("M1", "COenclosure")
    assert tech.load(copy_with(tmp_path, lambda data: data["rules"]["CO"].update(width=0.5))).rule("CO", "width") == 50
    unknown = tech.load(copy_with(tmp_path, lambda data: data["rules"]["CO"].update(width=float("nan"))))
    with pytest.raises(TechError, match=r"rule CO\.width is nan, not a number"):
        unknown.rule("CO", "width")


def test_zero_rule_is_listed_by_the_check(tmp_path):
    path = copy_with(tmp_path, lambda data: data["rules"]["CO"].update(width=0))
    assert f"{path}: rule CO.width is 0, not a positive length" in tech.check(path)


def test_kit_without_a_readable_gridlimit_fails(tmp_path):
    text = tech.kit_path().read_text()
    first = text.index(" gridlimit 5\n")
    for replacement, says in (("", "has no gridlimit"), (" gridlimit five\n", "unreadable line")):
        kit = tmp_path / "sky130A.tech"
        kit.write_text(text[:first] + replacement + text[first + len(" gridlimit 5\n"):])
        assert any(says in problem for problem in tech.check(kit=kit)), says


def test_broken_template_fails_the_check(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[site\n")
    problems = tech.check(template=path)
    assert len(problems) == 1 and "ROUTE and CELL cannot be compared with the template" in problems[0]


# KIT NOT NAMED

@pytest.mark.parametrize("root", [None, ""], ids=["unset", "empty"])
def test_check_without_pdk_root_is_refused_in_one_line(monkeypatch, capsys, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT")
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(TechError, match="PDK_ROOT is not set"):
        tech.check()
    assert tech.main(["check"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == "tech: PDK_ROOT is not set\n"


def test_check_without_pdk_root_runs_as_module_without_a_traceback():
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "elkora.tech", "check"], env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert done.stdout == "" and done.stderr == "tech: PDK_ROOT is not set\n"


def test_check_with_a_kit_given_needs_no_pdk_root(monkeypatch):
    kit = tech.kit_path()
    monkeypatch.delenv("PDK_ROOT")
    assert tech.check(kit=kit) == []
