import tomllib
from pathlib import Path

import pytest

from piers.bench import ladder
from piers.bench.cap_ratio import BenchError
from piers.build import LADDERS
from piers.primitives.rppd_ladder import rppd_ladder

ROOT = Path(__file__).resolve().parents[1]

LOG = """
No. of Data Rows : 1
v_n0 = 0.0000000000e+00
v_n2 = 1.9999968310e-01
v_n6 = 5.9999942965e-01
v_n10 = 9.9999968318e-01
v_n12 = 1.2000000000e+00
i_top = 4.0572095337e-07
"""
NODES = [0, 2, 6, 10, 12]


def _rows():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


def test_parse_log():
    voltages, current = ladder.parse(LOG, NODES)
    assert voltages == {"N0": 0.0, "N2": 0.1999996831, "N6": 0.59999942965, "N10": 0.99999968318, "N12": 1.2}
    assert current == pytest.approx(4.0572095337e-07)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("v_n6 = 5.9999942965e-01\n", ""), "no value printed for v_n6"),
    (LOG.replace("i_top = 4.0572095337e-07", ""), "no value printed for i_top"),
    (LOG.replace("5.9999942965e-01", "5.99x"), "unreadable value"),
    (LOG.replace("5.9999942965e-01", "nan"), "not finite"),
    (LOG + "v_n2 = 0.2\n", "printed twice"),
    (LOG.replace("4.0572095337e-07", "-4.0572095337e-07"), "not positive"),
    ("", "no value printed"),
])
def test_parse_rejects(text, message):
    with pytest.raises(BenchError, match=message):
        ladder.parse(text, NODES)


def test_tap_errors_of_the_log():
    voltages, _ = ladder.parse(LOG, NODES)
    errors = ladder.tap_errors(voltages, 12, [2, 6, 10])
    assert errors[2] == pytest.approx(0.1999996831 / 1.2 - 2 / 12)
    assert ladder.worst(errors) == (6, errors[6])


def test_tap_errors_are_taken_from_n0():
    voltages = {"N0": 0.1, "N2": 0.6, "N4": 1.1}
    assert ladder.tap_errors(voltages, 4, [2]) == {2: pytest.approx(0)}


def test_ladder_voltage_must_be_positive():
    with pytest.raises(BenchError, match="ladder voltage"):
        ladder.tap_errors({"N0": 0.0, "N1": 0.0, "N2": 0.0}, 2, [1])


@pytest.mark.parametrize("errors, expected", [
    ({2: 1e-4, 6: -3e-4}, 6),
    ({2: -3e-4, 6: 1e-4}, 2),
    ({2: 2e-4, 6: -1e-4, 10: -2.5e-4}, 10),
])
def test_worst_picks_largest_magnitude(errors, expected):
    assert ladder.worst(errors)[0] == expected


def test_worst_of_nothing():
    with pytest.raises(BenchError, match="no tap errors"):
        ladder.worst({})


@pytest.mark.parametrize("text, units, message", [
    ("2,x", 12, "node numbers"),
    ("", 12, "node numbers"),
    ("6,2", 12, "not rising"),
    ("2,2", 12, "not rising"),
    ("12", 12, "between 1 and 11"),
    ("0", 12, "between 1 and 11"),
])
def test_parse_taps_rejects(text, units, message):
    with pytest.raises(BenchError, match=message):
        ladder.parse_taps(text, units)


def test_deck_and_missing_port():
    ports = ["N0", "N2", "N6", "N10", "N12", "VSS"]
    deck = ladder.deck("rppd_ladder", ports, 12, [2, 6, 10], 1.08, "h.spice", "n.spice")
    assert deck.startswith("* tap ratios of rppd_ladder\n")
    assert "Vtop N12 0 dc 1.08" in deck
    assert "Xdut N0 N2 N6 N10 N12 VSS rppd_ladder" in deck
    assert deck.count("print v_n") == 5
    with pytest.raises(BenchError, match="lacks the ports N6"):
        ladder.deck("rppd_ladder", ["N0", "N2", "N10", "N12", "VSS"], 12, [2, 6, 10], 1.2, "h", "n")


def test_runs_only_under_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="runs under signoff"):
        ladder.main(["rppd_ladder", "12", "2,6,10"])


def _voltages(error):
    """Ideal 12-unit ladder at 1.2 V with N6 off by error (a fraction of the ladder voltage)."""
    voltages = {f"N{node}": 1.2 * node / 12 for node in NODES}
    voltages["N6"] += 1.2 * error
    return voltages


@pytest.mark.parametrize("error, met", [(0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_tap_error_row_just_inside_and_past(error, met):
    row = _rows()["tap_error"]
    _, worst = ladder.worst(ladder.tap_errors(_voltages(error), 12, [2, 6, 10]))
    assert (abs(worst) <= row["max"]) is met


@pytest.mark.parametrize("name, row", [(name, "ladder_total" + name.removeprefix("rppd_ladder")) for name in LADDERS])
def test_total_rows_are_one_percent_of_hand_figure(name, row):
    spec = _rows()[row]
    _, facts = rppd_ladder(name=name, **LADDERS[name])
    hand = facts["total_ohm"] / 1e3
    assert spec["min"] == pytest.approx(0.99 * hand, rel=1e-4)
    assert spec["max"] == pytest.approx(1.01 * hand, rel=1e-4)
    assert spec["corners"] == ["tt"]
    tap_row = _rows()["tap_error" + name.removeprefix("rppd_ladder")]
    assert tap_row["max"] == 1e-3


@pytest.mark.parametrize("scale, met", [(0.989, False), (0.991, True), (1.009, True), (1.011, False)])
def test_total_row_just_inside_and_past(scale, met):
    row = _rows()["ladder_total"]
    _, facts = rppd_ladder()
    current = 1.2 / (facts["total_ohm"] * scale)
    voltages = {f"N{node}": 1.2 * node / 12 for node in NODES}
    total = ladder.total_resistance(voltages, current, 12) / 1e3
    assert (row["min"] <= total <= row["max"]) is met
