import pytest

from elkora import characterise, spread

BENCH = characterise.ROOT / "tests" / "cases" / "inv_threshold.sp"
CORNERS = ("tt_025C_3v30", "ss_100C_3v00")
# The bench interpolates a 0.5 mV sweep where V(Y) crosses V(A), so the two agree to a fraction of a mV. 2 mV is
# well inside the 7.6 mV that measuring at V(Y) = 1.65 V in place of V(Y) = V(A) moves the threshold at tt.
AGREE = 0.002  # V


def second_threshold(corner_name):
    """inv_1's threshold as the operating point of the inverter with its input tied to its output."""
    corner = characterise.corners()[corner_name]
    deck = spread.deck_text(BENCH, corner, [spread.EXTRACTED / "elkora__inv_1.spice"], characterise.pdk_root())
    output = spread.simulate(spread.FOLDER / f"threshold_{corner_name}", deck)
    return spread.figures(output, ("inv_vm",))[0]["inv_vm"]


@pytest.mark.parametrize("corner_name", CORNERS)
def test_bench_threshold_equals_the_self_biased_inverter(corner_name):
    bench = spread.run(corner_name, folder=spread.FOLDER / f"threshold_bench_{corner_name}")[0]
    second = second_threshold(corner_name)
    supply = characterise.corners()[corner_name]["vdd"]
    assert abs(bench["inv_vm"] - second) <= AGREE, f"bench {bench['inv_vm']:.4f} V, self-biased {second:.4f} V"
    assert bench["inv_vm_frac"] == pytest.approx(bench["inv_vm"] / supply, rel=1e-6)
