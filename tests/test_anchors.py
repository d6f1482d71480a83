import csv
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tests" / "fixtures" / "kit-hvl-layout-figures.csv"
PUBLISHED = ROOT / "tests" / "fixtures" / "kit-hvl-figures.csv"
ANCHORS = ROOT / "signoff" / "elkora.anchors.toml"
CELLS = ("inv_1", "buf_2", "nand2_1", "nor2_1")
CORNERS = {"tt": "tt_025C_3v30", "ss": "ss_100C_3v00", "tt_025C_5v00": "tt_025C_5v00",
           "ss_100C_4v50": "ss_100C_4v50", "ff_100C_5v50": "ff_100C_5v50"}
PUBLISHED_CORNERS = {"tt": "tt_025C_3v30", "ss": "ss_100C_3v00", "ff_100C_5v50": "ff_100C_5v50"}
COLUMNS = {"rise": ("rise_ps", "rise_ps"), "fall": ("fall_ps", "fall_ps"),
           "energy": ("internal_energy_fj", "energy_fj")}


def layout_figures(path=FIGURES):
    """The kit layout's figures at the bench's point (0.2 ns, 10 fF), by (corner, cell)."""
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["input_slew_ps"] == "200" and row["load_ff"] == "10":
                key = (row["corner"], row["cell"])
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


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("short", CORNERS)
@pytest.mark.parametrize("kind", COLUMNS)
def test_layout_row_bounds_by_the_kit_layout_figure(rows, cell, short, kind):
    corner = CORNERS[short]
    column, figure = COLUMNS[kind]
    row = rows[f"{cell}_{kind}_{short}_layout"]
    assert row["figure"] == f"anchors.{cell}_{figure}"
    assert row["corners"] == [corner]
    # The file gives two decimals, as the rows do.
    assert row["max"] == float(layout_figures()[corner, cell][column])
    assert "min" not in row


def test_every_layout_row_is_one_of_the_expected():
    assert len(layout_rows()) == len(CELLS) * len(CORNERS) * len(COLUMNS)


# A published row takes the kit's pin A where the cell has two.
@pytest.mark.parametrize("cell", CELLS)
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
    assert len(published_rows()) == len(CELLS) * len(PUBLISHED_CORNERS) * len(COLUMNS)


@pytest.mark.parametrize("source, reader", [(FIGURES, layout_figures), (PUBLISHED, published_figures)])
def test_a_figure_given_twice_is_refused(tmp_path, source, reader):
    lines = source.read_text().splitlines()
    twice = tmp_path / "twice.csv"
    twice.write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(ValueError, match="given twice"):
        reader(twice)
