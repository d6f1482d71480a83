import json
import re
import shutil
import xml.etree.ElementTree as ElementTree

import pytest

from elkora import build, characterise, datasheet, liberty, render, tech, template
from elkora.datasheet import DatasheetError, Sources

SVG = "{http://www.w3.org/2000/svg}"
VIEWS = datasheet.ROOT / "views"
CORNERS = list(characterise.library_corners())
AT_EVERY_CORNER = (("inv_vm_frac", 0.461, "V/V"), ("tie_hi_drop", 0.0097, "V"), ("tie_lo_rise", 0.0030, "V"),
                   ("fill_current", 0.0, "pA"), ("diode_reverse", 0.0035, "pA"), ("diode_forward", 0.687, "V"))
VALUES = "row,where,value,unit,netlist\n" + "".join(
    f"{row},{corner},{value * (1 + 0.01 * index)},{unit},layout\n"
    for row, value, unit in AT_EVERY_CORNER for index, corner in enumerate(CORNERS)) + """\
inv_vm_sigma,"tt_025C_3v30, sigma of 3 samples",0.0112,V,layout
tie_hi_drop_mismatch,tt_025C_3v30 sample 1,0.0097,V,layout
tie_hi_drop_mismatch,tt_025C_3v30 sample 2,0.0099,V,layout
tie_lo_rise_mismatch,tt_025C_3v30 sample 1,0.0031,V,layout
tie_lo_rise_mismatch,tt_025C_3v30 sample 2,0.0029,V,layout
output_overshoot,ff_100C_5v50,457.7,mV,layout
output_overshoot,ff_n40C_5v50,419.0,mV,layout
output_undershoot,ff_100C_5v50,390.3,mV,layout
output_undershoot,ff_n40C_5v50,319.6,mV,layout
"""
CELLS = ["inv_1", "tiehilo_1", "fill_1"]
JUNCTION = {corner: {"0": 0.000658 + 0.00001 * index, "1": 0.000511 + 0.00001 * index}
            for index, corner in enumerate(CORNERS)}


def signoff_folder(tmp_path, text=VALUES):
    path = tmp_path / "signoff" / "elkora" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path / "signoff"


def results_folder(tmp_path):
    for corner, biases in JUNCTION.items():
        path = tmp_path / "char" / corner / "elkora__diode_2" / "result.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"cell": "elkora__diode_2", "corner": corner, "junction": {"DIODE": biases}}))
    return tmp_path / "char"


def diode_sources(tmp_path):
    return Sources(VIEWS, signoff_folder(tmp_path), characterisation=results_folder(tmp_path))


def views_copy(tmp_path):
    for kind in ("lib", "lef"):
        shutil.copytree(VIEWS / kind, tmp_path / "views" / kind)
    return tmp_path / "views"


def failure(tmp_path, sources, cells=CELLS):
    out = tmp_path / "out"
    with pytest.raises(DatasheetError) as error:
        datasheet.write(cells, sources, out)
    assert not out.exists()
    return str(error.value)


# PICTURE

def test_tap_picture_has_each_layer_and_the_site_outline():
    technology, rows = tech.load(), template.load()
    text = render.svg(build.generator("tap_1")(technology, rows), technology, rows.site, datasheet.NOTE)
    assert text.splitlines()[0] == f"<!-- {datasheet.NOTE} -->"
    root = ElementTree.fromstring(text)
    groups = {group.get("id"): group for group in root.iter(f"{SVG}g")}
    counts = {name: len(group.findall(f"{SVG}rect")) for name, group in groups.items()
              if name not in ("sites", "pins", "names")}
    assert counts == {"NW": 1, "HVI": 1, "HVNTM": 1, "NP": 3, "PP": 3, "NTAP": 1, "PTAP": 1, "CO": 2, "M1": 2,
                      "VIA1": 2, "M2": 2}
    order = list(groups)
    assert order.index("NW") < order.index("NP") < order.index("PTAP") < order.index("CO") < order.index("M1") \
        < order.index("VIA1") < order.index("M2") < order.index("pins")
    assert groups["M1"].get("fill") == technology.layer("M1").color
    outline = [rect for rect in root.iter(f"{SVG}rect") if rect.get("id") == "boundary"]
    assert [(rect.get("x"), rect.get("y"), rect.get("width"), rect.get("height")) for rect in outline] == [
        ("0", "-4070", "480", "4070")]
    assert len(groups["pins"].findall(f"{SVG}rect")) == 2


# DETERMINISM

def test_two_runs_give_the_same_bytes(tmp_path):
    sources = Sources(VIEWS, signoff_folder(tmp_path))
    first, second = tmp_path / "first", tmp_path / "second"
    datasheet.write(CELLS, sources, first)
    datasheet.write(CELLS, sources, second)
    names = sorted(path.name for path in first.iterdir())
    assert names == sorted(path.name for path in second.iterdir())
    assert len(names) == 2 * len(CELLS) + 1
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes()
        assert (first / name).read_text().startswith(f"<!-- {datasheet.NOTE} -->\n")


# BROKEN INPUTS

def test_missing_values_fail(tmp_path):
    sources = Sources(VIEWS, tmp_path / "nowhere")
    assert re.search(r"values\.csv is missing: run signoff run", failure(tmp_path, sources))


def test_truncated_liberty_fails(tmp_path):
    views = views_copy(tmp_path)
    path = views / "lib" / "elkora__tt_025C_3v30.lib"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    message = failure(tmp_path, Sources(views, signoff_folder(tmp_path)))
    assert "elkora__tt_025C_3v30.lib is garbled" in message


def test_unparsed_values_row_fails(tmp_path):
    lines = VALUES.splitlines()
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("tie_lo_rise,ss_100C_3v00,"))
    lines[number - 1] = "tie_lo_rise,ss_100C_3v00,4.4 mV,V,layout"
    message = failure(tmp_path, Sources(VIEWS, signoff_folder(tmp_path, "\n".join(lines) + "\n")))
    assert f"values.csv line {number} does not parse" in message


def test_bench_row_without_a_value_fails(tmp_path):
    broken = VALUES.replace("fill_current,ss_100C_3v00,0.0,pA,layout\n", "")
    message = failure(tmp_path, Sources(VIEWS, signoff_folder(tmp_path, broken)))
    assert "no fill_current at ss_100C_3v00" in message


def test_garbled_junction_result_fails(tmp_path):
    sources = diode_sources(tmp_path)
    path = sources.result("ss_100C_3v00", "elkora__diode_2")
    path.write_text(path.read_text()[:-20])
    assert "elkora__diode_2/result.json is garbled" in failure(tmp_path, sources, ["diode_2"])


def test_cell_missing_from_liberty_fails_unless_a_row_cell(tmp_path):
    views = views_copy(tmp_path)
    for path in (views / "lib").iterdir():
        text = path.read_text()
        for cell in ("inv_1", "fill_1"):
            text = text.replace(f"cell (elkora__{cell})", f"cell (elkora__{cell}_old)")
        path.write_text(text)
    sources = Sources(views, signoff_folder(tmp_path))
    assert "does not hold elkora__inv_1" in failure(tmp_path, sources, ["inv_1"])
    datasheet.write(["fill_1"], sources, tmp_path / "rows")
    assert "no signal pins" in (tmp_path / "rows" / "elkora__fill_1.md").read_text()


# FIGURES

def test_delay_on_the_page_is_the_table_at_0p2_ns_and_10_ff(tmp_path):
    out = tmp_path / "out"
    datasheet.write(["inv_1"], Sources(VIEWS, signoff_folder(tmp_path)), out)
    row = next(line for line in (out / "elkora__inv_1.md").read_text().splitlines()
               if line.startswith("| A to Y | tt_025C_3v30 |"))
    shown = float(row.split("|")[3])

    library = liberty.read(VIEWS / "lib" / "elkora__tt_025C_3v30.lib")
    timing = library.named("cell", "elkora__inv_1").named("pin", "Y").all("timing")[0]
    table = timing.all("cell_rise")[0]
    slews = [float(value) for value in table.value("index_1")[0][0].split(",")]
    loads = [float(value) for value in table.value("index_2")[0][0].split(",")]
    values = [[float(value) for value in line.split(",")] for line in table.value("values")[0]]
    i = max(index for index in range(len(slews) - 1) if slews[index] <= 0.2)
    j = max(index for index in range(len(loads) - 1) if loads[index] <= 0.01)
    u = (0.2 - slews[i]) / (slews[i + 1] - slews[i])
    v = (0.01 - loads[j]) / (loads[j + 1] - loads[j])
    low_low, high_low, low_high, high_high = values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1]
    assert len({low_low, high_low, low_high, high_high}) == 4
    hand = (1 - u) * (1 - v) * low_low + u * (1 - v) * high_low + (1 - u) * v * low_high + u * v * high_high
    swapped = (1 - u) * (1 - v) * low_low + v * (1 - u) * high_low + (1 - v) * u * low_high + u * v * high_high
    assert abs(shown - hand * 1000) <= 0.051
    assert abs(shown - swapped * 1000) > 1


def energy_views(tmp_path, energies):
    """A copy of the views whose every rise_power and fall_power table holds one value (pJ) throughout."""
    views = views_copy(tmp_path)
    for path in (views / "lib").iterdir():
        text = path.read_text()
        for kind, value in energies.items():
            table = re.compile(rf"({kind} \(energy_template\) \{{.*?values \( \\\n)(.*?)(\n\s*\);)", re.S)
            number = re.compile(r"-?\d[\d.e+-]*")
            text = table.sub(lambda match: match.group(1) + number.sub(value, match.group(2)) + match.group(3), text)
        path.write_text(text)
    return views


@pytest.mark.parametrize("rise, fall", [("0.05", "-0.01"), ("-0.01", "0.05")])
def test_energy_per_cycle_is_the_sum_of_both_edges(tmp_path, rise, fall):
    views = energy_views(tmp_path, {"rise_power": rise, "fall_power": fall})
    out = tmp_path / "out"
    datasheet.write(["nand2_1"], Sources(views, signoff_folder(tmp_path)), out)
    text = (out / "elkora__nand2_1.md").read_text()
    assert "one edge can read negative" in text
    header = next(line for line in text.splitlines() if line.startswith("| arc |"))
    assert header.split("|")[7:10] == [" energy rise (fJ) ", " energy fall (fJ) ", " energy per cycle (fJ) "]
    row = next(line for line in text.splitlines() if line.startswith("| B to Y | ss_100C_3v00 |"))
    assert [float(value) for value in row.split("|")[7:10]] == [float(rise) * 1000, float(fall) * 1000, 40]


def test_missing_energy_table_fails(tmp_path):
    views = views_copy(tmp_path)
    path = views / "lib" / "elkora__ss_100C_3v00.lib"
    text = path.read_text()
    start = text.index("fall_power (energy_template)", text.index("cell (elkora__nand2_1)"))
    path.write_text(text[:start] + text[text.index("}", start) + 1:])
    message = failure(tmp_path, Sources(views, signoff_folder(tmp_path)), ["nand2_1"])
    assert "elkora__nand2_1 at ss_100C_3v00" in message and "0 fall_power tables" in message


def test_junction_on_the_diode_page_is_the_result(tmp_path):
    out = tmp_path / "out"
    datasheet.write(["diode_2"], diode_sources(tmp_path), out)
    row = next(line for line in (out / "elkora__diode_2.md").read_text().splitlines()
               if line.startswith("| ss_100C_3v00 | 3 |"))
    assert float(row.split("|")[4]) == pytest.approx(JUNCTION["ss_100C_3v00"]["1"] * 1000)


def test_index_gives_the_rating_and_both_excursions_at_each_corner(tmp_path):
    out = tmp_path / "out"
    datasheet.write(["inv_1"], Sources(VIEWS, signoff_folder(tmp_path)), out)
    text = (out / "README.md").read_text()
    assert "a VGS of at most 5.5 V" in text
    assert "| corner | above VPWR (mV, at most 100) | below VGND (mV, at most 100) |" in text
    assert "| ff_100C_5v50 | 457.7 | 390.3 |" in text and "| ff_n40C_5v50 | 419.0 | 319.6 |" in text
    assert text.endswith("values.csv of `signoff run signoff/elkora.toml`.\n")


def test_missing_rating_figure_fails(tmp_path):
    broken = VALUES.replace("output_undershoot,ff_n40C_5v50,319.6,mV,layout\n", "")
    message = failure(tmp_path, Sources(VIEWS, signoff_folder(tmp_path, broken)))
    assert "no output_undershoot at ff_n40C_5v50" in message


@pytest.mark.parametrize("change", [
    lambda text: text.replace("max = 100.0\n", "min = 0.0\n", 1),
    lambda text: text.replace('name = "output_overshoot"', 'name = "output_overshoot_old"', 1),
])
def test_rating_row_without_a_maximum_fails(tmp_path, change):
    specification = tmp_path / "elkora.toml"
    text = (datasheet.ROOT / "signoff" / "elkora.toml").read_text()
    start = text.index('name = "output_overshoot"')
    specification.write_text(text[:start] + change(text[start:]))
    sources = Sources(VIEWS, signoff_folder(tmp_path), specification=specification)
    assert "output_overshoot is no row with a maximum" in failure(tmp_path, sources)


# LEAST, GREATEST AND WORST, IN EITHER ORDER

@pytest.mark.parametrize("values", [(1e-6, 5e-6, 3e-6), (5e-6, 1e-6, 3e-6)])
def test_leakage_summary_in_either_order(values):
    groups = [liberty.Group("leakage_power", [], {"value": str(value)}) for value in values]
    cells = {"tt_025C_3v30": liberty.Group("cell", ["elkora__x"], {}, groups)}
    lines = datasheet.leakage_lines("elkora__x", cells, ["tt_025C_3v30"])
    assert "| tt_025C_3v30 | 3 | 0.001000 | 0.003000 | 0.005000 |" in lines


@pytest.mark.parametrize("samples", [("0.0097", "0.0099"), ("0.0099", "0.0097")])
def test_worst_mismatch_sample_in_either_order(tmp_path, samples):
    text = VALUES.replace("sample 1,0.0097", f"sample 1,{samples[0]}").replace("sample 2,0.0099", f"sample 2,{samples[1]}")
    spread = datasheet.read_spread(Sources(VIEWS, signoff_folder(tmp_path, text)))
    lines = " ".join(datasheet.spread_lines(datasheet.sheet("tiehilo_1"), spread, ["tt_025C_3v30"], set()))
    worst = 1 if samples[0] == "0.0099" else 2
    assert f"HI drop 9.900 mV (sample {worst} of 2 at tt_025C_3v30, tie_hi_drop_mismatch)" in lines


def test_garbled_limits_file_is_refused_in_one_line(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "elkora.limits.toml"
    garbled.write_text("[[corner]\nname = \n")
    monkeypatch.setattr(datasheet, "library_corners", lambda: characterise.corners(garbled))
    assert datasheet.main(["inv_1", "--out", str(tmp_path / "out")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"datasheet: {garbled}")


# DATASHEET TABLES OF THE CELL DESCRIPTIONS

def description(tmp_path, text):
    folder = tmp_path / "cells" / "case_1"
    folder.mkdir(parents=True)
    (folder / "case_1.toml").write_text('name = "elkora__case_1"\n' + text)
    return tmp_path


def test_sheet_reads_figures_use_and_junction(tmp_path):
    root = description(tmp_path, '[datasheet]\njunction = "DIODE"\nuse = "Tied low."\n'
                                 'corner = [{row = "r", about = "a", unit = "V", scale = 1000, shown = "mV"}]\n')
    found = datasheet.sheet("case_1", root)
    assert found.junction == "DIODE" and found.use == "Tied low." and found.sigma == () and found.sample == ()
    assert found.corner == (datasheet.Figure("r", "a", "V", 1000, "mV"),)


def test_cell_without_a_sheet_has_none(tmp_path):
    assert datasheet.sheet("case_1", description(tmp_path, "")) == datasheet.Sheet()


@pytest.mark.parametrize("text, says", [
    ('[datasheet]\nwidth = 2\n', "datasheet is not a table of"),
    ('[datasheet]\ncorner = [{row = "r", about = "a", unit = "V", scale = 1000}]\n', "datasheet.corner is not"),
    ('[datasheet]\nsigma = [{row = "r", about = "a", unit = "V", scale = 0, shown = "mV"}]\n', "is garbled"),
    ('[datasheet]\nuse = 3\n', "datasheet.use is not a string"),
    ('[datasheet\n', "not valid TOML"),
])
def test_garbled_sheet_is_refused(tmp_path, text, says):
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.sheet("case_1", description(tmp_path, text))


def test_missing_description_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="No such file"):
        datasheet.sheet("case_1", tmp_path)


# REGISTER ARCS

CLEAR_CELL = """library (case) {
    cell (elkora__flop) {
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall (delay_template) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.3, 0.4", "0.5, 0.6");
                }
                fall_transition (delay_template) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
            }
        }
    }
}
"""


def test_clear_arc_has_its_fall_figures_and_no_others(tmp_path):
    path = tmp_path / "flop.lib"
    path.write_text(CLEAR_CELL)
    cell = liberty.read(path).named("cell", "elkora__flop")
    figures = datasheet.arc_figures(cell, "flop")[("RESET_B", "Q")]
    assert figures["cell_fall"] == pytest.approx(0.3 / 3 + 0.5 / 3 + 0.4 / 6 + 0.6 / 6)  # 0.2 ns, 10 fF
    assert figures["cell_rise"] is None and figures["rise_power"] is None and figures["fall_power"] is None


def test_arc_without_its_energy_fails_unless_a_clear(tmp_path):
    path = tmp_path / "flop.lib"
    path.write_text(CLEAR_CELL.replace("timing_type : clear;", "timing_type : combinational;"))
    cell = liberty.read(path).named("cell", "elkora__flop")
    with pytest.raises(DatasheetError, match="no internal_power from RESET_B to Q"):
        datasheet.arc_figures(cell, "flop")
