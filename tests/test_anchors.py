import csv
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tests" / "fixtures" / "kit-hvl-layout-figures.csv"
PUBLISHED = ROOT / "tests" / "fixtures" / "kit-hvl-figures.csv"
ANCHORS = ROOT / "signoff" / "elkora.anchors.toml"
BENCH = ROOT / "benches" / "anchors.sp"
PUBLISHED_CELLS = ("inv_1", "buf_2", "nand2_1", "nor2_1")  # the drives are held to the kit's layouts only
CELLS = PUBLISHED_CELLS + ("buf_1", "buf_4", "buf_8", "inv_2", "inv_4")
WIDE = ("buf_4", "buf_8", "inv_4")  # also at 40 fF, at tt only
CORNERS = {"tt": "tt_025C_3v30", "ss": "ss_100C_3v00", "tt_025C_5v00": "tt_025C_5v00",
           "ss_100C_4v50": "ss_100C_4v50", "ff_100C_5v50": "ff_100C_5v50"}
PUBLISHED_CORNERS = {"tt": "tt_025C_3v30", "ss": "ss_100C_3v00", "ff_100C_5v50": "ff_100C_5v50"}
COLUMNS = {"rise": ("rise_ps", "rise_ps"), "fall": ("fall_ps", "fall_ps"),
           "energy": ("internal_energy_fj", "energy_fj")}
CASES = [(cell, short, "10") for cell in CELLS for short in CORNERS] + [(cell, "tt", "40") for cell in WIDE]


def layout_figures(path=FIGURES):
    """The kit layout's figures at the bench's slew (0.2 ns), by (corner, cell, load in fF)."""
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["input_slew_ps"] == "200":
                key = (row["corner"], row["cell"], row["load_ff"])
                if key in found:
                    raise ValueError(f"{path}: {key} is given twice")
                found[key] = row
    return found


def published_figures(path=PUBLISHED):
    """The kit's published figures at 0.2 ns and 10 fF, by (corner, cell, pin)."""
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            key = (row["corner"], row["cell"], row["pin"])
            if key in found:
                raise ValueError(f"{path}: {key} is given twice")
            found[key] = row
    return found


def layout_rows(path=ANCHORS):
    return {row["name"]: row for row in tomllib.loads(path.read_text())["spec"] if row["name"].endswith("_layout")}


def published_rows(path=ANCHORS):
    return {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]
            if not row["name"].endswith("_layout")}


@pytest.fixture(scope="module")
def rows():
    return layout_rows()


@pytest.mark.parametrize("cell, short, load", CASES)
@pytest.mark.parametrize("kind", COLUMNS)
def test_layout_row_bounds_by_the_kit_layout_figure(rows, cell, short, load, kind):
    corner = CORNERS[short]
    column, figure = COLUMNS[kind]
    tag = cell if load == "10" else f"{cell}_{load}f"
    row = rows[f"{tag}_{kind}_{short}_layout"]
    assert row["figure"] == f"anchors.{tag}_{figure}"
    assert row["corners"] == [corner]
    # The file gives two decimals, as the rows do.
    assert row["max"] == float(layout_figures()[corner, cell, load][column])
    assert "min" not in row


def test_every_layout_row_is_one_of_the_expected():
    assert len(layout_rows()) == len(CASES) * len(COLUMNS)


def test_every_figure_of_the_bench_has_a_layout_row(rows):
    printed = set(re.findall(r"^\.meas tran (\w+_(?:ps|fj)) param", BENCH.read_text(), re.M))
    assert printed == {row["figure"].removeprefix("anchors.") for row in rows.values()}
    assert len(printed) == len({(cell, load) for cell, _, load in CASES}) * len(COLUMNS)


# A published row takes the kit's pin A where the cell has two.
@pytest.mark.parametrize("cell", PUBLISHED_CELLS)
@pytest.mark.parametrize("short", PUBLISHED_CORNERS)
@pytest.mark.parametrize("kind", COLUMNS)
def test_published_row_bounds_by_the_kit_figure_of_pin_a(cell, short, kind):
    corner = PUBLISHED_CORNERS[short]
    column, figure = COLUMNS[kind]
    row = published_rows()[f"{cell}_{kind}_{short}"]
    assert row["figure"] == f"anchors.{cell}_{figure}"
    assert row["corners"] == [corner]
    assert row["max"] == float(published_figures()[corner, cell, "A"][column])
    assert "min" not in row


def test_every_published_row_is_one_of_the_expected():
    assert len(published_rows()) == len(PUBLISHED_CELLS) * len(PUBLISHED_CORNERS) * len(COLUMNS)


@pytest.mark.parametrize("source, reader", [(FIGURES, layout_figures), (PUBLISHED, published_figures)])
def test_a_figure_given_twice_is_refused(tmp_path, source, reader):
    lines = source.read_text().splitlines()
    twice = tmp_path / "twice.csv"
    twice.write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(ValueError, match="given twice"):
        reader(twice)
