import re
from pathlib import Path

import pytest

from elkora import spread

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "overshoot.sp"
EXTREME = re.compile(r"^\.meas tran (\w+) (max|min) v\((\w+)\) ", re.M)
REDUCTION = re.compile(r"^\.meas tran \w+ param=.*$", re.M)
FIGURE = re.compile(r"^(output_above_vpwr_mv|output_below_vgnd_mv)\s*=\s*(\S+)", re.M)
VDD = 5.5


def extremes(bench=BENCH):
    return EXTREME.findall(bench.read_text())


def cell_outputs():
    """The out_ nodes of every cell instance, continuation lines joined."""
    text = re.sub(r"\n\+", " ", BENCH.read_text())
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found.update(node for node in words[1:-1] if node.startswith("out_"))
    return found


def figures(tmp_path, values, bench=BENCH):
    """The bench's two figures with each extreme replaced by the value given, in volts."""
    # ngspice in batch mode runs no analysis for a deck whose every measure is a param, hence level.
    lines = ["* overshoot reduction", f".param vdd={VDD}", "vsource a 0 1", "rload a 0 1k", ".tran 1p 10p",
             ".meas tran level max v(a)"]
    lines += [f".meas tran {name} param='{values[name]}'" for name, _, _ in extremes(bench)]
    lines += REDUCTION.findall(bench.read_text()) + [".end"]
    output = spread.simulate(tmp_path, "\n".join(lines) + "\n")
    found = {name: float(value) for name, value in FIGURE.findall(output)}
    assert len(found) == 2, output
    return found


def test_every_cell_output_is_measured_both_ways():
    outputs = cell_outputs()
    assert len(outputs) == 12
    for kind in ("max", "min"):
        assert sorted(node for _, measured, node in extremes() if measured == kind) == sorted(outputs), kind


@pytest.mark.parametrize("worst", [name for name, kind, _ in extremes() if kind == "max"])
def test_overshoot_is_the_highest_output_less_vdd(tmp_path, worst):
    values = {name: VDD + 0.010 if kind == "max" else -0.010 for name, kind, _ in extremes()}
    values[worst] = VDD + 0.050
    found = figures(tmp_path, values)
    assert found["output_above_vpwr_mv"] == pytest.approx(50.0, abs=1e-6)
    assert found["output_below_vgnd_mv"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("worst", [name for name, kind, _ in extremes() if kind == "min"])
def test_undershoot_is_the_lowest_output_below_ground(tmp_path, worst):
    values = {name: VDD + 0.010 if kind == "max" else -0.010 for name, kind, _ in extremes()}
    values[worst] = -0.040
    found = figures(tmp_path, values)
    assert found["output_above_vpwr_mv"] == pytest.approx(10.0, abs=1e-6)
    assert found["output_below_vgnd_mv"] == pytest.approx(40.0, abs=1e-6)


def test_output_left_out_of_the_reduction_is_caught(tmp_path):
    text = BENCH.read_text().replace("max(nra_top,nrb_top)", "nra_top")
    assert text != BENCH.read_text()
    changed = tmp_path / "overshoot.sp"
    changed.write_text(text)
    values = {name: VDD + 0.010 if kind == "max" else -0.010 for name, kind, _ in extremes()}
    values["nrb_top"] = VDD + 0.050
    assert figures(tmp_path / "run", values, changed)["output_above_vpwr_mv"] == pytest.approx(10.0, abs=1e-6)
