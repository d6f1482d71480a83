from pathlib import Path

import pytest

from elkora import characterise, liberty

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = sorted((ROOT / "views" / "lib").glob("elkora__*.lib"))
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


def registers(library):
    """The cells of a Liberty library that hold state."""
    return sorted(cell.arguments[0] for cell in library.all("cell") if any(cell.all(kind) for kind in SEQUENTIAL))


# No cell of the library holds state, so no block built from it has a register or a clock-domain crossing. This
# stands in for signoff's crossings check, which cannot take a block without registers (signoff/pending).

@pytest.mark.parametrize("path", LIBRARIES, ids=[path.stem for path in LIBRARIES])
def test_library_has_no_cell_that_holds_state(path):
    assert registers(liberty.read(path)) == []


def test_liberty_at_every_corner_of_the_configuration():
    assert [path.stem for path in LIBRARIES] == sorted(f"elkora__{name}" for name in characterise.library_corners())
    assert len(LIBRARIES) == 7


def test_a_cell_that_holds_state_is_found(tmp_path):
    text = LIBRARIES[0].read_text()
    cell = "    cell (elkora__inv_1) {"
    assert cell in text
    flop = text.replace(cell, cell + '\n        ff (IQ, IQN) {\n            next_state : "A";\n            clocked_on : "A";\n        }')
    path = tmp_path / "flop.lib"
    path.write_text(flop)
    assert registers(liberty.read(path)) == ["elkora__inv_1"]
