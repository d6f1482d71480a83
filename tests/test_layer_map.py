import pytest

from elkora import platform, tech
from elkora.platform import PlatformError


@pytest.fixture(scope="module")
def real():
    return tech.load()


@pytest.fixture(scope="module")
def kit():
    return tech.Kit(tech.kit_path())


def problems_of(tmp_path, real, kit, old, new):
    text = platform.LAYER_MAP.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "elkora_hv.map"
    path.write_text(text.replace(old, new))
    return platform.check_map(platform.read_map(path), real, kit)


def test_every_line_of_the_map_agrees_with_the_technology_file(real, kit):
    lines = platform.read_map(platform.LAYER_MAP)
    assert len(lines) == 20
    problems = platform.check_map(lines, real, kit)
    assert not problems, "\n".join(problems)


def test_map_covers_the_stack_from_li1_to_met4(real, kit):
    expected = platform.expected_map(real, kit)
    assert list(expected) == ["DIEAREA", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
    assert expected["met3"] == {"drawing": (70, 20), "pin": (70, 16), "text": (70, 5)}
    assert expected["via2"] == {"cut": (69, 44)}
    assert expected["DIEAREA"] == {"boundary": (235, 4)}


# FAILING COPIES

def test_met3_pin_on_met2_number_fails(tmp_path, real, kit):
    problems = problems_of(tmp_path, real, kit, "met3    PIN,LEFPIN                 70 16",
                           "met3    PIN,LEFPIN                 69 16")
    assert problems == ["line 17 (met3 PIN,LEFPIN): 69/16, but the technology file gives met3 pin 70/16"]


def test_wrong_datatype_fails(tmp_path, real, kit):
    problems = problems_of(tmp_path, real, kit, "via     NET,SPNET,VIA              68 44",
                           "via     NET,SPNET,VIA              68 20")
    assert problems == ["line 9 (via NET,SPNET,VIA): 68/20, but the technology file gives via cut 68/44"]


def test_wrong_text_datatype_fails(tmp_path, real, kit):
    problems = problems_of(tmp_path, real, kit, "NAME    met2/PIN                   69 5",
                           "NAME    met2/PIN                   69 16")
    assert problems == ["line 13 (NAME met2/PIN): 69/16, but the kit writes met2 text on 69/5"]


def test_layer_outside_the_stack_fails(tmp_path, real, kit):
    problems = problems_of(tmp_path, real, kit, "met4    PIN,LEFPIN                 71 16",
                           "met5    PIN,LEFPIN                 71 16")
    assert problems == ["line 22 (met5 PIN,LEFPIN): met5 is no layer of the routing stack", "no pin line for met4"]


def test_missing_purpose_fails(tmp_path, real, kit):
    problems = problems_of(tmp_path, real, kit, "met1    NET,SPNET,VIA,PIN,LEFPIN   68 20",
                           "met1    NET,VIA,PIN,LEFPIN         68 20")
    assert problems == ["met1 drawing lacks SPNET"]


def test_missing_line_fails(tmp_path, real, kit):
    problems = problems_of(tmp_path, real, kit, "via3    NET,SPNET,VIA              70 44\n", "")
    assert problems == ["no cut line for via3"]


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "elkora_hv.map"
    path.write_text(platform.LAYER_MAP.read_text().replace("met2    PIN,LEFPIN                 69 16",
                                                           "met2    PIN,LEFPIN                 69 1b"))
    with pytest.raises(PlatformError, match=r"elkora_hv.map:12: not a layer, its purposes"):
        platform.read_map(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "elkora_hv.map"
    path.write_text(platform.LAYER_MAP.read_text().replace("DIEAREA ALL                        235 4", "DIEAREA 235 4"))
    with pytest.raises(PlatformError, match=r"elkora_hv.map:25: not a layer"):
        platform.read_map(path)


def test_missing_map_fails(tmp_path):
    with pytest.raises(PlatformError, match="no such layer map"):
        platform.read_map(tmp_path / "elkora_hv.map")


def test_empty_map_fails(tmp_path):
    path = tmp_path / "elkora_hv.map"
    path.write_text("# layer map\n\n")
    with pytest.raises(PlatformError, match="no layer lines"):
        platform.read_map(path)
