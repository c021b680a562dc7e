import pytest

from piers.bench import linearity
from piers.primitives.banks import unit_counts

VDD = 1.2
UNIT = 0.95 / 1024  # top-plate step of one unit for a 1 V bottom-plate step, k = 0.95


def _readings(units):
    """Top-plate readings of the bench's sequence for banks of the given sizes (in units)."""
    top = 0.6
    values = [top]
    top -= units["BT"] * UNIT * VDD
    values.append(top)
    for bank in linearity.STEPPED:
        values.append(top - units[bank] * UNIT * VDD)
        values.append(top)
    return values


def _log(values):
    return "\n".join(f"v{index}                  =  {value:.9e}" for index, value in enumerate(values))


def test_weights_of_an_ideal_dac_give_its_unit_counts():
    found = linearity.weights(linearity.parse(_log(_readings(unit_counts(10)))), VDD)
    assert sum(found.values()) == pytest.approx(0.95, rel=1e-6)
    errors = linearity.unit_errors(found)
    assert max(abs(value) for value in errors.values()) < 1e-6


def test_a_swapped_bank_pair_shows_as_a_weight_error():
    units = dict(unit_counts(10), B8=128, B7=256)
    found = linearity.weights(linearity.parse(_log(_readings(units))), VDD)
    bank, error = linearity.worst(linearity.unit_errors(found))
    assert (bank, round(error)) in (("B8", -128), ("B7", 128))


def test_weight_error_just_past_the_row():
    units = dict(unit_counts(10), B0=1.11)
    found = linearity.weights(linearity.parse(_log(_readings(units))), VDD)
    assert abs(linearity.worst(linearity.unit_errors(found))[1]) > 0.1


@pytest.mark.parametrize("errors, expected", [({"B1": 0.2, "B2": -0.5}, ("B2", -0.5)),
                                              ({"B2": -0.5, "B1": 0.2}, ("B2", -0.5)),
                                              ({"B1": 0.7, "B2": -0.5}, ("B1", 0.7)),
                                              ({"B2": -0.5, "B1": 0.7}, ("B1", 0.7))])
def test_worst_bank_in_both_orders(errors, expected):
    assert linearity.worst(errors) == expected


def test_missing_reading_fails():
    values = _readings(unit_counts(10))
    text = "\n".join(line for line in _log(values).splitlines() if not line.startswith("v5 "))
    with pytest.raises(linearity.BenchError, match="v5"):
        linearity.parse(text)


def test_garbled_reading_fails():
    text = _log(_readings(unit_counts(10))).replace("v3                  =  ", "v3 = nonsense")
    with pytest.raises(linearity.BenchError, match="unreadable"):
        linearity.parse(text)


def test_repeated_reading_fails():
    text = _log(_readings(unit_counts(10))) + "\nv2 = 0.5"
    with pytest.raises(linearity.BenchError, match="twice"):
        linearity.parse(text)


def test_bank_that_moves_the_wrong_way_fails():
    units = dict(unit_counts(10), B4=-16)
    with pytest.raises(linearity.BenchError, match="B4"):
        linearity.weights(linearity.parse(_log(_readings(units))), VDD)


def test_figures_of_an_ideal_dac():
    found = linearity.weights(linearity.parse(_log(_readings(unit_counts(10)))), VDD)
    values = linearity.figures(found, VDD, 27, seed=1)
    assert values["attenuation"] == pytest.approx(0.95, rel=1e-6)
    assert values["dnl_lsb"] < 0.1 and values["inl_lsb"] < 0.1
    assert 9.2 < values["enob_bits"] < 9.5
    assert values["units_b9"] == pytest.approx(512, abs=1e-3)


def test_missing_msb_unit_gives_a_missing_code():
    units = dict(unit_counts(10), B9=511)
    found = linearity.weights(linearity.parse(_log(_readings(units))), VDD)
    assert linearity.figures(found, VDD, 27, seed=1)["dnl_lsb"] == pytest.approx(1.0, abs=0.05)


def test_sequence_and_deck_agree():
    ports = ["VIN", "VCMT", "SMPT", "SMPB"] + [f"BIT{k}" for k in range(9, -1, -1)] + ["CLKC", "OUTP", "OUTN", "VDD", "VSS"]
    text = linearity.deck(ports, "h.spice", "n.spice", VDD)
    assert text.count("meas tran v") == len(linearity.readings()) == 2 + 2 * len(linearity.STEPPED)
    assert "Xdut VIN VCMT SMPT SMPB BIT9" in text


def test_netlist_without_the_cell_or_a_port_fails():
    with pytest.raises(linearity.BenchError, match="no subcircuit"):
        linearity.subckt_ports(".subckt other A B\n.ends")
    with pytest.raises(linearity.BenchError, match="CLKC"):
        linearity.subckt_ports(".subckt sar_core VIN VCMT SMPT SMPB BIT9 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0\n"
                               "+ OUTP OUTN VDD VSS\n.ends")
