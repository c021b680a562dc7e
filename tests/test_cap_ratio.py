import re
import tomllib
from pathlib import Path

import pytest

from piers.bench import cap_ratio
from piers.bench.cap_ratio import BenchError

ROOT = Path(__file__).resolve().parents[1]


def test_hand_unit_capacitance():
    assert cap_ratio.hand_unit_capacitance(2.6, 2.6) == pytest.approx(1.5 * 6.76 + 0.04 * 10.4)
    assert cap_ratio.hand_unit_capacitance(2.6, 2.6) == pytest.approx(10.556)


def test_unit_cap_row_is_five_percent_of_hand_figure():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    (row,) = [row for row in config["spec"] if row["name"] == "unit_cap"]
    hand = cap_ratio.hand_unit_capacitance(2.6, 2.6)
    assert row["min"] == pytest.approx(0.95 * hand, abs=5e-4)
    assert row["max"] == pytest.approx(1.05 * hand, abs=5e-4)


def test_ideal_banks_have_no_error():
    counts = cap_ratio.unit_counts(3)
    errors, unit = cap_ratio.ratio_errors({bank: 10e-15 * count for bank, count in counts.items()}, counts)
    assert unit == pytest.approx(10e-15)
    assert max(abs(value) for value in errors.values()) == pytest.approx(0, abs=1e-12)


def test_missing_msb_unit_by_hand():
    # one unit gone from B9: C_u = 1023/1024 C, so B9 reads 511 * 1024 / 1023 - 512 units
    counts = cap_ratio.unit_counts(10)
    capacitances = {bank: count * 1e-14 for bank, count in counts.items()}
    capacitances["B9"] = 511e-14
    errors, _ = cap_ratio.ratio_errors(capacitances, counts)
    assert errors["B9"] == pytest.approx(511 * 1024 / 1023 - 512)
    assert errors["B9"] == pytest.approx(-0.5005, abs=1e-4)
    assert errors["B8"] == pytest.approx(256 * 1024 / 1023 - 256)
    assert cap_ratio.worst(errors) == ("B9", errors["B9"])


@pytest.mark.parametrize("errors, expected", [
    ({"B1": 0.1, "B0": -0.3}, "B0"),
    ({"B1": -0.3, "B0": 0.1}, "B1"),
    ({"B1": 0.2, "B0": 0.1, "BT": -0.25}, "BT"),
])
def test_worst_picks_largest_magnitude(errors, expected):
    assert cap_ratio.worst(errors)[0] == expected


def test_worst_of_nothing():
    with pytest.raises(BenchError):
        cap_ratio.worst({})


def test_banks_must_match_counts():
    with pytest.raises(BenchError, match="do not match"):
        cap_ratio.ratio_errors({"B0": 1e-14}, cap_ratio.unit_counts(1))


LOG = """
c_b1 = 2.192602000e-14
c_b0 = 1.097770000e-14
c_bt = 1.096878000e-14
"""


def test_parse_log():
    values = cap_ratio.parse(LOG, cap_ratio.bank_names(2))
    assert values == {"B1": 2.192602e-14, "B0": 1.09777e-14, "BT": 1.096878e-14}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("c_bt = 1.096878000e-14", ""), "no capacitance printed for BT"),
    (LOG.replace("1.097770000e-14", "abc"), "unreadable capacitance"),
    (LOG + "c_b0 = 1e-14\n", "printed twice"),
    (LOG.replace("1.097770000e-14", "-1.097770000e-14"), "not positive"),
    (LOG.replace("1.097770000e-14", "nan"), "not positive"),
    ("", "no capacitance printed"),
])
def test_parse_rejects(text, message):
    with pytest.raises(BenchError, match=message):
        cap_ratio.parse(text, cap_ratio.bank_names(2))


NETLIST = """* test
.subckt arr TOP B1 B0
+ BT VSS
X0 TOP B1 cap_cmim l=2.6u w=2.6u
.ends
"""


def test_ports_and_deck():
    ports = cap_ratio.subckt_ports(NETLIST, "arr")
    assert ports == ["TOP", "B1", "B0", "BT", "VSS"]
    deck = cap_ratio.deck("arr", ports, cap_ratio.bank_names(2), "h.spice", "n.spice")
    assert "Xdut TOP B1 B0 BT VSS arr" in deck
    assert re.search(r"let c_b1 = imag\(i\(vtop\)\)", deck)
    assert deck.count("acmag=1") == 3


def test_missing_cell_or_port():
    with pytest.raises(BenchError, match="no subcircuit other"):
        cap_ratio.subckt_ports(NETLIST, "other")
    with pytest.raises(BenchError, match="lacks the ports B2"):
        cap_ratio.deck("arr", ["TOP", "B1", "B0", "BT", "VSS"], cap_ratio.bank_names(3), "h", "n")


def test_runs_only_under_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="runs under signoff"):
        cap_ratio.main(["cc_cap_array_4b", "4"])
