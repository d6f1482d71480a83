import subprocess
from pathlib import Path

import pytest

from elkora import characterise, liberty

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = sorted((ROOT / "views" / "lib").glob("elkora__*.lib"))
TYPICAL = ROOT / "views" / "lib" / "elkora__tt_025C_3v30.lib"
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


def registers(library):
    """The cells of a Liberty library that hold state."""
    return sorted(cell.arguments[0] for cell in library.all("cell") if any(cell.all(kind) for kind in SEQUENTIAL))


def mapped_cells(rtl, top, folder):
    """The cell types of a block's RTL after Yosys has synthesised it onto the library's Liberty."""
    report = folder / f"{top}.stat"
    script = (f"read_liberty -lib {TYPICAL}; read_verilog {rtl}; synth -top {top} -flatten; "
              f"dfflibmap -liberty {TYPICAL}; abc -liberty {TYPICAL}; opt_clean; tee -q -o {report} stat")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return {line.split()[-1] for line in report.read_text().splitlines()
            if line.split() and line.split()[-1].startswith(("elkora__", "$"))}


# The comparator holds no register, so it has no clock-domain crossing. This stands in for signoff's crossings check,
# which cannot take a block without registers (signoff/pending).

def test_comparator_synthesises_without_a_register(tmp_path):
    library = liberty.read(TYPICAL)
    cells = mapped_cells(ROOT / "blocks" / "eq4" / "eq4.v", "eq4", tmp_path)
    assert cells and not cells & set(registers(library)) and not any(cell.startswith("$_DFF") for cell in cells)


def test_a_register_in_the_rtl_is_found(tmp_path):
    rtl = tmp_path / "flop.v"
    rtl.write_text("module flop (input clk, input d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n")
    assert "elkora__dfxtp_1" in mapped_cells(rtl, "flop", tmp_path)


def test_library_holds_its_two_registers_at_every_corner():
    for path in LIBRARIES:
        assert registers(liberty.read(path)) == ["elkora__dfrtp_1", "elkora__dfxtp_1"], path.name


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
    assert "elkora__inv_1" in registers(liberty.read(path))
