import pytest

from piers import spice

DECK = (spice.ROOT / "benches" / "vcm_wake.sp").read_text()
EDGES = [4.5 + 10 * k for k in range(12)]  # us, the sampling edges of the deck
HALF = 0.6


def stub(errors_mv, node="top"):
    """A sar_core whose top plate holds HALF + error at each sampling edge, in place of the cell."""
    points = ["0 0.6"]
    for edge, error in zip(EDGES, errors_mv):
        value = HALF + error / 1000
        points += [f"{edge - 4.9:g}u {value:g}", f"{edge + 4.9:g}u {value:g}"]
    return "\n".join([
        "* stub of sar_core for the vcm_wake deck",
        ".param vdd=1.2",
        ".subckt sar_core VIN VCMT SMPT SMPB B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 CLKC OUTP OUTN VDD VSS",
        f"Vtop {node} 0 PWL({' '.join(points)})",
        "Rvcmt VCMT 0 1meg",
        "Routp OUTP 0 1meg",
        "Routn OUTN 0 1meg",
        ".ends",
        "",
    ])


def wake(tmp_path, errors_mv, node="top"):
    deck = DECK.replace(".control", stub(errors_mv, node) + ".control", 1)
    log = spice.run(deck, tmp_path, "wake")
    return spice.values(log, ["wake_us", "worst_error_mv"])


@pytest.mark.parametrize("errors, expected", [
    ([50, 30, 19] + [5] * 9, 24.5),             # settles at the third edge
    ([19.5] * 12, 4.5),                          # just inside 20 mV from the first edge
    ([5] * 7 + [20.5] + [5] * 4, 84.5),          # one edge just past 20 mV after settling
    ([5] * 7 + [-20.5] + [5] * 4, 84.5),         # the same below VDD/2
    ([5] * 11 + [25], 124.5),                    # never settles within the window, past any row
])
def test_wake_is_the_edge_after_the_last_miss(tmp_path, errors, expected):
    assert wake(tmp_path, errors)["wake_us"] == pytest.approx(expected)


@pytest.mark.parametrize("errors", [[30, 50] + [5] * 10, [50, 30] + [5] * 10])
def test_worst_error_is_the_largest_in_either_order(tmp_path, errors):
    assert wake(tmp_path, errors)["worst_error_mv"] == pytest.approx(50, abs=0.01)


def test_cell_without_a_top_plate_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        wake(tmp_path, [5] * 12, node="plate")
