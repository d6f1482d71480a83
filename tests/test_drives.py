import pytest

from elkora import characterise, liberty, models, netlist, tech

ROOT = characterise.ROOT
EPSILON_0 = 8.8541878128e-12            # F/m
TYPICAL = "tt_025C_3v30"


def gate_capacitance(cell, pin, process):
    """The oxide capacitance epsrox e0 / toxe over the drawn W x L of every gate on the pin, and the overlap
    capacitance of those gates, (cgso + 2 cgdo) W with the drain side doubled as the output swings the other way,
    both in fF."""
    devices = tech.load().devices
    library = models.Library(process)
    schematic = netlist.read_schematic(ROOT / "cells" / cell / f"{cell}.sp")
    oxide = overlap = 0.0
    for instance in schematic.devices:
        if instance.nets["G"] != pin:
            continue
        device = devices[instance.generic]
        geometry = {"w": instance.w, "l": instance.l, "nf": float(instance.nf), "mult": 1.0}
        parameter = lambda name: library.model_parameter(device, name, geometry)
        oxide += parameter("epsrox") * EPSILON_0 / parameter("toxe") * instance.w * instance.l * 1e-12 * 1e15
        overlap += (parameter("cgso") + 2 * parameter("cgdo")) * instance.w * 1e-6 * 1e15
    return oxide, overlap


def wiring(cell, pin, output):
    """Extracted capacitance on the pin in fF, its share to the output doubled as the output swings against it."""
    total = 0.0
    for line in (ROOT / "build" / "extracted" / f"elkora__{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and pin in words[1:3]:
            total += float(words[3]) * 1e15 * (2 if output in words[1:3] else 1)
    return total


def liberty_capacitance(cell, pin, corner):
    library = liberty.read(ROOT / "views" / "lib" / f"elkora__{corner}.lib")
    return float(library.named("cell", f"elkora__{cell}").named("pin", pin).value("capacitance")) * 1000


def test_inv_4_input_against_the_gate_area_on_it():
    """The drawn gates on A (four n fingers of 0.75 by 0.5 um and four p fingers of 1.5 by 0.5 um) hold 13.3 fF of
    oxide at about 2.95 fF/um2. The pin's charge over a full swing must exceed that alone, though the model's
    electrical channel is shorter than drawn (dlc), and stay under it with the overlaps (6.0 fF, the drain side
    doubled) and the extracted wiring (2.3 fF, its share to Y doubled) added in full. The Liberty gives 17.3 fF at
    tt_025C_3v30, between the 13.3 and 21.6 fF of the two sums, so a capacitance off by 2 (8.7 or 34.6 fF) falls
    outside."""
    corner = characterise.corners()[TYPICAL]
    oxide, overlap = gate_capacitance("inv_4", "A", corner["process"])
    extra = overlap + wiring("inv_4", "A", "Y")
    measured = liberty_capacitance("inv_4", "A", TYPICAL)
    assert oxide == pytest.approx(13.3, rel=0.03)
    assert oxide < measured < oxide + extra, f"inv_4 A {measured:.2f} fF, hand {oxide:.2f} to {oxide + extra:.2f} fF"


def test_gate_area_counts_only_the_gates_on_the_pin():
    corner = characterise.corners()[TYPICAL]
    assert gate_capacitance("inv_4", "VGND", corner["process"]) == (0, 0)
    one = gate_capacitance("inv_1", "A", corner["process"])
    four = gate_capacitance("inv_4", "A", corner["process"])
    assert four[0] == pytest.approx(4 * one[0], rel=1e-9) and four[1] == pytest.approx(4 * one[1], rel=1e-9)
