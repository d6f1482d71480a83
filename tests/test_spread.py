import math
import re
import statistics
from pathlib import Path

import pytest

from elkora import characterise, models, netlist, spread, tech
from elkora.spread import SpreadError

CASES = Path(__file__).parent / "cases"
CELLS = characterise.ROOT / "cells"
EPSILON_0 = 8.8541878128e-12            # F/m
LOAD = 1e-6                             # A, drawn from HI and fed into LO
SMALL_VDS = 1e-3                        # V, for the on-resistance
OFFSET = 0.01                           # V, the threshold step for the sensitivities
SEEDS = tuple(range(1, 31))
HAND_CORNERS = (spread.TYPICAL, spread.FIVE_VOLT)


@pytest.fixture(scope="module")
def corner():
    return characterise.corners()[spread.TYPICAL]


@pytest.fixture(scope="module")
def nominal():
    found = spread.run(spread.TYPICAL)[0]
    return found, (spread.FOLDER / spread.TYPICAL / "run.log").read_text()


# The hand calculations are made at both typical corners, 3.3 V and 5 V.
@pytest.fixture(scope="module", params=HAND_CORNERS)
def hand_corner(request):
    return characterise.corners()[request.param]


@pytest.fixture(scope="module")
def hand_figures(hand_corner):
    return spread.run(hand_corner["name"])[0]


@pytest.fixture(scope="module")
def library(hand_corner):
    return models.Library(hand_corner["process"])


@pytest.fixture(scope="module")
def devices():
    return tech.load().devices


def schematic(name):
    return netlist.read_schematic(CELLS / name / f"{name}.sp")


def geometry(instance):
    return {"w": instance.w, "l": instance.l, "nf": float(instance.nf), "mult": 1.0}


def second_simulation(name, corner, netlist_lines, control, names):
    """Figures of a small deck of the kit's own devices at the corner, run like the bench."""
    lines = [f"* {name}", *characterise.model_lines(corner["process"], characterise.pdk_root()),
             f".temp {corner['temp']}", f"vpwr vpwr 0 {corner['vdd']}", *netlist_lines,
             ".control", *control, f'echo "{spread.END}"', ".endc", ".end"]
    output = spread.simulate(spread.FOLDER / f"{name}_{corner['name']}", "\n".join(lines) + "\n")
    return spread.figures(output, names)[0]


def instance_line(instance, devices, nets):
    device = devices[instance.generic]
    ports = " ".join(nets[instance.nets[port]] for port in device.ports)
    return f"{instance.name.lower()} {ports} {device.model} w={instance.w} l={instance.l} nf={instance.nf}"


def inner(instance, devices):
    """ngspice's name of the kit's MOSFET inside a subcircuit instance."""
    return f"@m.{instance.name.lower()}.m{devices[instance.generic].model}"


# RUNNER

def test_deck_is_title_models_corner_cells_then_bench(tmp_path, corner):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench title\nvdd vpwr 0 {vdd}\n.control\nop\n.endc\n.end\n\n")
    netlists = [spread.EXTRACTED / f"{name}.spice" for name in spread.CELLS]
    lines = spread.deck_text(bench, corner, netlists, characterise.pdk_root()).splitlines()
    assert lines[0] == "* bench title"
    order = [lines.index(line) for line in (".param MC_MM_SWITCH=0", ".temp 25", ".param vdd=3.3",
                                            f".include {netlists[0].resolve()}", "vdd vpwr 0 {vdd}")]
    assert order == sorted(order)
    assert lines[-4:] == [".control", f'echo "{spread.END}"', ".endc", ".end"] and lines.count(".end") == 1
    mismatch = spread.deck_text(bench, corner, netlists, characterise.pdk_root(), mismatch=True)
    assert ".param MC_MM_SWITCH=1" in mismatch.splitlines() and "MC_MM_SWITCH=0" not in mismatch


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(SpreadError, match="signoff extract"):
        spread.run(folder=tmp_path / "run", extracted=tmp_path)


def test_bench_without_end_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench title\nvdd vpwr 0 {vdd}\n")
    with pytest.raises(SpreadError, match="does not end with .end"):
        spread.run(folder=tmp_path / "run", bench=bench)


def test_bench_that_ngspice_refuses_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench title\nvdd vpwr 0 {vdd}\nxinv a y 0 vpwr elkora__nowhere\n"
                     ".control\nop\nprint v(y)\n.endc\n.end\n")
    with pytest.raises(SpreadError, match="ngspice"):
        spread.run(folder=tmp_path / "run", bench=bench)


@pytest.mark.parametrize("change, says", [
    (lambda text: re.sub(r"^decap_c = (\S+)", r"decap_c = \1x", text, flags=re.M), "unreadable figure"),
    (lambda text: re.sub(r"^tie_lo_rise = .*$", "tie_lo_rise =", text, flags=re.M), "unreadable figure"),
    (lambda text: text[:text.index("decap_c")], "stops after 0 of 1"),
    (lambda text: re.sub(r"^inv_vm .*\n", "", text, flags=re.M), "printed no inv_vm"),
    (lambda text: re.sub(r"^(decap_c = .*)$", r"\1\n\1", text, flags=re.M), "decap_c twice"),
    (lambda text: text.replace(spread.END, "Error: measure inv_vm failed\n" + spread.END), "ngspice reported"),
])
def test_garbled_or_truncated_output_fails(nominal, change, says):
    text = nominal[1]
    assert spread.figures(text, spread.FIGURES)
    changed = change(text)
    assert changed != text
    with pytest.raises(SpreadError, match=says):
        spread.figures(changed, spread.FIGURES)


def test_output_of_fewer_runs_than_seeds_fails(nominal):
    with pytest.raises(SpreadError, match="stops after 1 of 2"):
        spread.figures(nominal[1], spread.FIGURES, 2)


# HAND CALCULATIONS

def test_decap_against_the_oxide_capacitance_of_its_gates(hand_figures, hand_corner, library, devices):
    """Both gates are in strong inversion at the supply (the n gate on VPWR, the p gate on VGND, each device's
    channel, source, drain and body on the other rail, and |Vgs| of 3.3 or 5 V far above |Vt| of about 1 V), so
    each adds its full oxide capacitance epsrox e0 / toxe over the drawn W x L. The extracted capacitance between
    the two sides of the bench adds to it: VPWR and VPB on the bias source, VGND and VNB on ground.

    Hand 7.23 fF of gates (2.93 n, 4.30 p) and 1.83 fF of wiring and well make 9.06 fF. The bench measures 9.36 fF
    at tt_025C_3v30 and 9.41 fF at tt_025C_5v00, ratios of 1.03 and 1.04. The model's overlap capacitance adds
    about 1.14 fF, the shorter electrical length (dlc) takes about 0.79 fF and the inversion charge centroid about
    0.2 fF, each under 13 percent of the hand value and partly cancelling, so the band is 0.8 to 1.25. A bench off
    by 2 (ratio 2.07 or 0.52) lands outside it."""
    cell = schematic("decap_4")
    oxide = 0.0
    for instance in cell.devices:
        rails = {instance.nets[port] for port in ("D", "S")}
        gate, body = ("VPWR", "VNB") if instance.generic == "nch_hv" else ("VGND", "VPB")
        assert instance.nets["G"] == gate and rails == {"VPWR", "VGND"} - {gate}, instance.name
        assert instance.nets["B"] == body, instance.name
        device = devices[instance.generic]
        toxe = library.model_parameter(device, "toxe", geometry(instance))
        epsrox = library.model_parameter(device, "epsrox", geometry(instance))
        oxide += epsrox * EPSILON_0 / toxe * instance.w * instance.l * 1e-12 * 1e15
    assert "xcap 0 0 cap cap elkora__decap_4" in spread.BENCH.read_text().splitlines()
    source, ground = {"VPWR", "VPB"}, {"VGND", "VNB"}
    wiring = 0.0
    for line in (spread.EXTRACTED / "elkora__decap_4.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and {words[1], words[2]} & source and {words[1], words[2]} & ground:
            wiring += float(words[3]) * 1e15
    hand = oxide + wiring
    measured = hand_figures["decap_c"]
    assert 0.8 < measured / hand < 1.25, f"decap_c {measured:.3f} fF, hand {hand:.3f} fF at {hand_corner['name']}"


def test_tie_offsets_against_the_on_resistance_of_their_drivers(hand_figures, hand_corner, devices):
    """The on-resistance comes from a second simulation. The kit's model bin for W 0.75, L 0.5 has a negative
    base u0 for the p device, which only its length and width terms make physical, so a hand Ron from u0, vth0
    and Cox would not be worth a band. The driver of each output is simulated alone, its gate on the far
    rail as the tie's diode-connected device holds it at DC, at 1 mV across it.

    Hand 1 uA x 9.71 kOhm = 9.71 mV against tie_hi_drop 9.74 mV, and 1 uA x 2.96 kOhm = 2.96 mV against
    tie_lo_rise 2.96 mV at tt_025C_3v30. At tt_025C_5v00 the drivers give 7.13 and 2.35 kOhm against offsets of
    7.14 and 2.35 mV. The bench's offsets of 10 mV and less leave the driver deep in its linear region,
    where Ron at 10 mV differs from Ron at 1 mV by about 0.3 percent, and the diode-connected device leaves the
    driver's gate on the rail at DC, so the ratios are 1.002 and 1.001 (1.001 and 1.000 at 5 V). A gate hold
    that slipped by more than about 0.1 V would leave the band of 5 percent, and so would a factor of 2 in the
    load, the offset or the node measured."""
    cell = schematic("tiehilo_1")
    rails = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    drivers = {}
    for output, generic, far in (("HI", "pch_hv", "VGND"), ("LO", "nch_hv", "VPWR")):
        found = [instance for instance in cell.devices
                 if instance.generic == generic and output in (instance.nets["D"], instance.nets["S"])]
        assert len(found) == 1, output
        instance = found[0]
        other = {instance.nets["D"], instance.nets["S"]} - {output}
        assert len(other) == 1 and other <= set(rails), instance.name
        drivers[output] = (instance, other.pop(), far)
    lines, control = [], ["op"]
    for output, (instance, rail, far) in drivers.items():
        node = output.lower()
        level = hand_corner["vdd"] if rail == "VPWR" else 0.0
        forced = level - SMALL_VDS if rail == "VPWR" else level + SMALL_VDS
        nets = {**rails, output: node, instance.nets["G"]: rails[far]}
        lines += [f"v{node} {node} 0 {forced}", instance_line(instance, devices, nets)]
        control += [f"let ron_{node} = {SMALL_VDS} / abs(i(v{node}))", f"print ron_{node}"]
    resistance = second_simulation("tie_on_resistance", hand_corner, lines, control, ("ron_hi", "ron_lo"))

    for figure, output in (("tie_hi_drop", "hi"), ("tie_lo_rise", "lo")):
        hand = LOAD * resistance[f"ron_{output}"]
        measured = hand_figures[figure]
        assert 0.95 < measured / hand < 1.05, \
            f"{figure} {measured * 1e3:.3f} mV, hand {hand * 1e3:.3f} mV at {hand_corner['name']}"


def test_inverter_threshold_spread_against_pelgrom(library, hand_corner, devices):
    """sigma_Vt of each device is the model file's matching constant over sqrt(W L) of the drawn device: 8.2 mV um
    over sqrt(0.75 x 0.5) = 13.4 mV for the n device and 12 mV um over sqrt(1.5 x 0.5) = 13.9 mV for the p device.
    The sensitivities dVm/dVt come from a second simulation that steps each device's delvto, the parameter that
    the mismatch term moves: 0.520 for the n device and 0.503 for the p device at tt_025C_3v30, 0.498 and 0.584
    at tt_025C_5v00 (square law with Wp/Wn = 2 would give r/(1+r) and 1/(1+r), near 0.5 each). Hand sigma_Vm is
    9.85 mV at 3.3 V and 10.48 mV at 5 V.

    The bench with mismatch on seeds 1 to 30 measures 11.23 and 11.92 mV, ratios of 1.14. The devices' drawn
    delvto for these seeds spread 1.25 (n) and 1.20 (p) times the model's sigma, which is sampling: 30 samples put the
    sample sigma within 0.67 to 1.34 of the true one 99 times in 100 (chi with 29 degrees of freedom), and Vm
    follows delvto linearly here (to 0.1 mV). That range is the band. A bench off by 2 (2.28 or 0.57) lands
    outside it."""
    cell = schematic("inv_1")
    sigma = {}
    for instance in cell.devices:
        constant = library.mismatch(devices[instance.generic])["delvto"]
        sigma[instance.name] = constant / math.sqrt(instance.w * instance.l)
        assert sigma[instance.name] == pytest.approx(
            library.mismatch(devices[instance.generic], geometry(instance))["delvto"], rel=1e-9)

    nets = {"A": "a", "Y": "y", "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    lines = ["vin a 0 0", *(instance_line(instance, devices, nets) for instance in cell.devices)]
    sweep = f"dc vin 0 {hand_corner['vdd']} 0.5m"
    control, names = [], []
    for instance in cell.devices:
        for label, step in (("up", OFFSET), ("down", -OFFSET)):
            name = f"vm_{instance.name.lower()}_{label}"
            control += [f"alter {inner(instance, devices)}[delvto] = {step}", sweep,
                        f"meas dc {name} when v(y)=v(a)"]
            names.append(name)
        control.append(f"alter {inner(instance, devices)}[delvto] = 0")
    thresholds = second_simulation("inv_sensitivity", hand_corner, lines, control, tuple(names))
    sensitivity = {instance.name: (thresholds[f"vm_{instance.name.lower()}_up"]
                                   - thresholds[f"vm_{instance.name.lower()}_down"]) / (2 * OFFSET)
                   for instance in cell.devices}
    assert all(0 < value < 1 for value in sensitivity.values()), sensitivity
    hand = math.sqrt(sum((sensitivity[name] * sigma[name]) ** 2 for name in sigma))

    samples = spread.run(hand_corner["name"], seeds=SEEDS)
    measured = statistics.stdev(sample["inv_vm"] for sample in samples)
    assert len(samples) == len(SEEDS)
    assert 0.67 < measured / hand < 1.34, \
        f"inv_vm sigma {measured * 1e3:.2f} mV, hand {hand * 1e3:.2f} mV at {hand_corner['name']}"


# COMMAND LINE AND INPUTS

def refusal(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("spread: ")
    return lines[0]


def test_missing_bench_is_refused(tmp_path, monkeypatch, capsys):
    with pytest.raises(SpreadError, match="absent.sp: no such bench"):
        spread.run(folder=tmp_path / "run", bench=tmp_path / "absent.sp")
    monkeypatch.setattr(spread, "BENCH", tmp_path / "absent.sp")
    assert spread.main([]) == 1
    assert refusal(capsys) == f"spread: {tmp_path / 'absent.sp'}: no such bench"
    assert not (tmp_path / "run").exists()


def test_seed_count_below_zero_is_refused_and_zero_accepted(monkeypatch, capsys):
    calls = []

    def recorded(corner_name, seeds):
        calls.append(seeds)
        return [dict.fromkeys(spread.FIGURES, 1.0) for _ in range(len(seeds) or 1)]

    monkeypatch.setattr(spread, "run", recorded)
    for seeds in ("-1", "-3"):
        assert spread.main(["--seeds", seeds]) == 1
        assert refusal(capsys) == f"spread: --seeds {seeds} is negative, and 0 gives one run without mismatch"
    assert calls == []
    assert spread.main(["--seeds", "0"]) == 0
    assert spread.main(["--seeds", "1"]) == 0
    assert calls == [(), (1,)]
    assert capsys.readouterr().out.splitlines()[-1].startswith("seed 1: tie_hi_drop = 1")


def test_seeds_on_models_without_mismatch_terms_are_refused(tmp_path, monkeypatch, capsys, corner):
    spread.mismatch_terms(corner, characterise.pdk_root())
    library = tmp_path / "kit" / characterise.MODELS
    library.parent.mkdir(parents=True)
    library.write_text((CASES / "models_without_mismatch.spice").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    says = "runs with mismatch need mismatch terms, but nch_hv sky130_fd_pr__nfet_g5v0d10v5: no mismatch term"
    with pytest.raises(SpreadError, match=says):
        spread.run(seeds=(1, 2), folder=tmp_path / "run")
    assert not (tmp_path / "run").exists()
    assert spread.main(["--seeds", "2"]) == 1
    line = refusal(capsys)
    assert says in line and line.endswith("(and 1 more)")


def test_corner_without_a_supply_is_refused(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "signoff"
    folder.mkdir()
    for name in ("elkora.toml", "elkora.limits.toml", "elkora_5v.limits.toml", "elkora.anchors.toml"):
        text = (characterise.ROOT / "signoff" / name).read_text()
        (folder / name).write_text(text.replace("vdd = 3.3\n", "", 1) if name == "elkora.limits.toml" else text)
    monkeypatch.setattr(characterise, "CONFIGURATION", folder / "elkora.toml")
    assert spread.main([]) == 1
    assert refusal(capsys) == f"spread: {folder / 'elkora.toml'}: corner tt_025C_3v30 has no vdd in it or its includes"


def test_five_volt_corners_are_read_beside_the_others():
    found = characterise.corners()
    assert found[spread.TYPICAL]["vdd"] == 3.3
    five_volt = ("tt_025C_5v00", "ss_100C_4v50", "ff_100C_5v50", "ff_n40C_5v50")
    assert {name: found[name]["vdd"] for name in five_volt} == {
        "tt_025C_5v00": 5.0, "ss_100C_4v50": 4.5, "ff_100C_5v50": 5.5, "ff_n40C_5v50": 5.5}


def test_unknown_corner_is_refused(capsys):
    assert spread.main(["--corner", "tt_025C_1v80"]) == 1
    assert refusal(capsys) == "spread: no corner tt_025C_1v80 in the limits"
