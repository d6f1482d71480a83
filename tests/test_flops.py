import math
import tomllib

import pytest

from elkora import characterise, spread

CASES = characterise.ROOT / "tests" / "cases"
CELLS = ("elkora__dfxtp_1", "elkora__dfrtp_1")
FIGURES = ("dfxtp_powerup_off_rail", "dfrtp_powerup_off_rail")
VDD = 3.3  # V, at tt_025C_3v30


def may_fail(bench):
    """The measures that the bench's entry in signoff/elkora.toml lets fail."""
    config = tomllib.loads((characterise.ROOT / "signoff" / "elkora.toml").read_text())
    entry = next(entry for entry in config["bench"] if entry["deck"] == f"benches/{bench}")
    return entry.get("may_fail", [])


def run(bench, folder, standins, parameters, names):
    """A bench's figures at tt_025C_3v30 with the stand-ins of a folder in place of the extracted flops. The lines of
    measures that the bench's entry lets fail are dropped before the output is read."""
    corner = characterise.corners()["tt_025C_3v30"]
    deck = spread.deck_text(characterise.ROOT / "benches" / bench, corner,
                            [standins / f"{name}.spice" for name in CELLS], characterise.pdk_root())
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    deck = deck.replace("\n* CELLS\n", f"\n.param {values}\n* CELLS\n", 1)
    allowed = may_fail(bench)
    output = spread.simulate(folder, deck)
    kept = [line for line in output.splitlines() if not any(f" {name} " in f" {line} " for name in allowed)]
    return spread.figures("\n".join(kept), names)[0]


def powerup(tmp_path, early, late, folder=CASES / "powerup"):
    """The power-up bench's figures with stand-ins whose Q is early * VPWR after the fast ramp and late * VPWR after
    the slow one."""
    return run("powerup.sp", tmp_path, folder, {"early": early, "late": late}, FIGURES)


# POWER-UP, THE WORSE OF THE TWO RAMPS

@pytest.mark.parametrize("early, late, worst", [(0.2, 0.05, 0.2), (0.05, 0.3, 0.3), (0.98, 0.99, 0.02)])
def test_figure_is_the_worse_ramp_from_either_rail(tmp_path, early, late, worst):
    found = powerup(tmp_path, early, late)
    for name in FIGURES:
        assert found[name] == pytest.approx(worst, abs=1e-6), name


def test_q_at_the_rails_reads_zero(tmp_path):
    found = powerup(tmp_path, 0.0, 1.0)
    assert all(found[name] == pytest.approx(0, abs=1e-9) for name in FIGURES)


# MISSING INPUTS

def test_missing_cell_netlist_is_refused(tmp_path):
    with pytest.raises(spread.SpreadError, match="is missing"):
        powerup(tmp_path, 0.0, 1.0, folder=tmp_path)


def test_undriven_q_stays_at_its_mid_rail_start(tmp_path):
    for name in CELLS:
        text = (CASES / "powerup" / f"{name}.spice").read_text()
        (tmp_path / f"{name}.spice").write_text(text.replace("bq Q VGND", "bq open VGND"))
    found = powerup(tmp_path / "run", 0.0, 1.0, folder=tmp_path)
    assert all(found[name] == pytest.approx(0.5, abs=1e-6) for name in FIGURES)


def test_netlist_without_the_cell_is_refused(tmp_path):
    for name in CELLS:
        (tmp_path / f"{name}.spice").write_text("* no subcircuit here\n")
    with pytest.raises(spread.SpreadError, match="elkora__dfxtp_1"):
        powerup(tmp_path / "run", 0.0, 1.0, folder=tmp_path)


# FLOPS BENCH
# The stand-ins see D and RESET_B at 0.8 of VPWR, 100 ps past the middle of a 0.2 ns ramp (20 to 80 percent), and
# sample D until 10 ps after CLK crosses the middle; Q moves through 20 kohm into 10 fF.

SEARCHES = {"setup_rise_ps": 90, "setup_fall_ps": -110, "hold_rise_ps": -90, "hold_fall_ps": 110}
TAU = 200e-12  # s, 20 kohm and 10 fF
STANDIN = {"theta": 0.8, "c_e": "5f", "c_clk": "2f", "c_d": "3f", "c_reset": "4f"}
FLOP_FIGURES = tuple(f"{cell}_{name}" for cell in ("dfxtp", "dfrtp") for name in (
    *SEARCHES, "clk_to_q_rise_ps", "clk_to_q_fall_ps", "q_rise_slew_ps", "q_fall_slew_ps", "energy_toggle_fj",
    "energy_quiet_fj", "clk_cap_ff", "d_cap_ff")) + (
    "dfrtp_recovery_ps", "dfrtp_reset_b_cap_ff", "dfrtp_reset_to_q_clk_low_ps", "dfrtp_reset_to_q_clk_high_ps")


@pytest.fixture(scope="module")
def flops(tmp_path_factory):
    return run("flops.sp", tmp_path_factory.mktemp("flops"), CASES / "flops", STANDIN, FLOP_FIGURES)


@pytest.mark.parametrize("cell", ("dfxtp", "dfrtp"))
@pytest.mark.parametrize("search", SEARCHES)
def test_searches_find_the_stand_in_window(flops, cell, search):
    # Bisection stops at the passing end, within 1 ps of the edge, and the sampler's RC adds about 1 ps.
    assert flops[f"{cell}_{search}"] == pytest.approx(SEARCHES[search], abs=3)


def test_recovery_finds_the_stand_in_window(flops):
    assert flops["dfrtp_recovery_ps"] == pytest.approx(90, abs=3)


@pytest.mark.parametrize("cell", ("dfxtp", "dfrtp"))
def test_delays_slews_energies_and_capacitances_of_the_stand_in(flops, cell):
    assert flops[f"{cell}_clk_to_q_rise_ps"] == pytest.approx(TAU * math.log(2) * 1e12, abs=3)
    assert flops[f"{cell}_clk_to_q_fall_ps"] == pytest.approx(TAU * math.log(2) * 1e12, abs=3)
    assert flops[f"{cell}_q_rise_slew_ps"] == pytest.approx(TAU * math.log(4) * 1e12, abs=3)
    assert flops[f"{cell}_q_fall_slew_ps"] == pytest.approx(TAU * math.log(4) * 1e12, abs=3)
    # k of 5 fF swings once a cycle; the load's own C*V^2/2 an edge is taken off the toggling figure.
    assert flops[f"{cell}_energy_quiet_fj"] == pytest.approx(5 * VDD ** 2, rel=0.01)
    assert flops[f"{cell}_energy_toggle_fj"] == pytest.approx(5 * VDD ** 2, rel=0.01)
    assert flops[f"{cell}_clk_cap_ff"] == pytest.approx(2, rel=0.01)
    assert flops[f"{cell}_d_cap_ff"] == pytest.approx(3, rel=0.01)


def test_reset_capacitance_and_delay_of_the_stand_in(flops):
    assert flops["dfrtp_reset_b_cap_ff"] == pytest.approx(4, rel=0.01)
    # RESET_B is seen 100 ps before the middle of its fall.
    for name in ("dfrtp_reset_to_q_clk_low_ps", "dfrtp_reset_to_q_clk_high_ps"):
        assert flops[name] == pytest.approx(TAU * math.log(2) * 1e12 - 100, abs=3)


def test_q_that_never_moves_fails_the_bench(tmp_path):
    for name in CELLS:
        text = (CASES / "flops" / f"{name}.spice").read_text()
        (tmp_path / f"{name}.spice").write_text(text.replace("sup VPWR Q high VGND slow", "sup VPWR Q VGND VGND slow"))
    with pytest.raises(spread.SpreadError):
        run("flops.sp", tmp_path / "run", tmp_path, STANDIN, FLOP_FIGURES)
