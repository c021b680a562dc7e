from pathlib import Path

import pytest

from piers.bench import threshold as bench

CASE = Path(__file__).resolve().parent / "cases" / "threshold_core.spice"
VDD = 1.2
LSB = VDD / 1024


@pytest.fixture
def text():
    return CASE.read_text()


def _step_lines(steps, outp_high=1.2, outp_low=0.0):
    lines = []
    for index, (x, diff, high) in enumerate(steps):
        outp, outn = (outp_high, outp_low) if high else (outp_low, outp_high)
        lines.append(f"step {index} x {x:g} diff {diff:g} outp {outp:g} outn {outn:g}")
    return "\n".join(lines) + "\n"


# LOADS

def test_loads_read_by_hand(text):
    loads = bench.read_loads(text)
    top, hold = loads["TOP"], loads["HOLD"]
    # three 2.6 um units on the bank nets: 20.28 um2 and 31.2 um, 30.42 fF + 1.248 fF
    assert top.mim == {"DAC": pytest.approx([20.28, 31.2])}
    assert top.mim_f() == pytest.approx(31.668e-15)
    # and 1 fF to VSS, 2 fF to B9, 0.5 fF to HOLD
    assert top.wiring == pytest.approx({"0": 1e-15, "DAC": 2e-15, "HOLD": 0.5e-15})
    assert top.total_f() == pytest.approx(35.168e-15)
    # 20 um x 10 um to VSS: 300 fF + 2.4 fF; the coupling to the comparator's q is its own
    assert hold.mim == {"0": pytest.approx([200.0, 60.0])}
    assert hold.wiring == pytest.approx({"TOP": 0.5e-15, "CLK": 0.1e-15, "0": 0.1e-15})
    assert hold.total_f() == pytest.approx(303.1e-15)


def test_switches_are_copied_with_deck_nodes(text):
    loads = bench.read_loads(text)
    assert loads["TOP"].switches[0].startswith("TOP ST VCM 0 sg13_lv_nmos ")
    assert loads["TOP"].switches[1].startswith("TOP STN VCM VDD sg13_lv_pmos ")
    assert loads["HOLD"].switches[0].startswith("VCM ST HOLD 0 sg13_lv_nmos ")
    assert all("w=" in line and "l=" in line for load in loads.values() for line in load.switches)


def test_missing_hold_capacitor_fails(text):
    with pytest.raises(bench.BenchError, match="no MIM capacitor found on HOLD"):
        bench.read_loads(text.replace("X4 hold VSS cap_cmim l=10u w=20u\n", ""))


def test_missing_switch_fails(text):
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("X7 ", "X8 ")))
    with pytest.raises(bench.BenchError, match="no switch from HOLD"):
        bench.read_loads(cut)


def test_garbled_capacitance_fails(text):
    with pytest.raises(bench.BenchError, match="unreadable capacitance"):
        bench.read_loads(text.replace("Cw0 VSS top 1e-15", "Cw0 VSS top 1e-15x"))


def test_garbled_mim_size_fails(text):
    with pytest.raises(bench.BenchError, match="unreadable size"):
        bench.read_loads(text.replace("X4 hold VSS cap_cmim l=10u w=20u", "X4 hold VSS cap_cmim l=10u w=2Ou"))


def test_short_capacitor_line_fails(text):
    with pytest.raises(bench.BenchError, match="unparsed line"):
        bench.read_loads(text.replace("Cw5 gn hold 1e-16", "Cw5 gn hold"))


@pytest.mark.parametrize("extra", ["R1 hold vcm 1e6", "D1 VSS top dantenna", "L1 top b9 1n"])
def test_unknown_element_on_an_input_fails(text, extra):
    with pytest.raises(bench.BenchError, match="does not model"):
        bench.read_loads(text.replace(".ends", f"{extra}\n.ends"))


def test_unknown_device_on_an_input_fails(text):
    extra = "X12 hold xbuf_st gn VSS sg13_lv_nmos w=1u l=0.13u\n.ends"
    with pytest.raises(bench.BenchError, match="unexpected device"):
        bench.read_loads(text.replace(".ends", extra))


def test_top_without_bank_plates_fails(text):
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("X0 ", "X1 ", "X2 ")))
    cut = cut.replace("X3 VSS VSS cap_cmim", "X3 top VSS cap_cmim")
    with pytest.raises(bench.BenchError, match="joins TOP to a bank"):
        bench.read_loads(cut)


def test_run_refuses_a_missing_comparator_or_header(text, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(bench.BenchError, match="no subcircuit strongarm"):
        bench.run(header, netlist, tmp_path, VDD)
    netlist.write_text(text + ".subckt strongarm INP INN CLK OUTP OUTN VDD\n.ends\n")
    with pytest.raises(bench.BenchError, match="has the ports"):
        bench.run(header, netlist, tmp_path, VDD)
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.run(tmp_path / "none.spice", netlist, tmp_path, VDD)


def test_missing_core_fails(text):
    with pytest.raises(bench.BenchError, match="no subcircuit sar_core"):
        bench.read_loads(text.replace(".subckt sar_core", ".subckt other_core"))


def test_rectangle_keeps_area_and_perimeter():
    width, length = bench.rectangle(20.28, 31.2)
    assert width * length == pytest.approx(20.28)
    assert 2 * (width + length) == pytest.approx(31.2)
    # a square is the most area for its perimeter: 10 um x 10 um holds, 0.01 um2 more does not
    assert bench.rectangle(100.0, 40.0) == pytest.approx((10.0, 10.0))
    with pytest.raises(bench.BenchError):
        bench.rectangle(100.01, 40.0)


# DECK

def test_deck_steps_the_trial_and_bisects(text):
    loads = bench.read_loads(text)
    attenuation = loads["TOP"].mim_f("DAC") / loads["TOP"].total_f()
    deck = bench.deck("plus256", 256, loads, "h.spice", "n.spice", VDD, "test")
    trial = next(line for line in deck.splitlines() if line.startswith("Vtrial"))
    assert f"{256 * LSB / attenuation:.9g}" in trial
    assert f"while k < {bench.STEPS}" in deck
    assert "Xdut TOP HOLD CLK OUTP OUTN VDD 0 strongarm" in deck
    assert deck.count("XSTOP") == 2 and deck.count("XSHOLD") == 2
    # the TOP to HOLD coupling once
    assert sum(1 for line in deck.splitlines() if line.startswith("CW") and " HOLD " in f" {line} " and " TOP " in f" {line} ") == 1


def test_dc_start_has_one_clock_edge(text):
    loads = bench.read_loads(text)
    deck = bench.deck("dc_start", None, loads, "h.spice", "n.spice", VDD, "test")
    clock = next(line for line in deck.splitlines() if line.startswith("Vclk"))
    assert clock.count(f" {VDD:g}") == 2  # one rising and one falling edge
    assert bench.decisions("dc_start") == [bench.PERIOD * bench.DECISIONS]


# BISECTION

# A bracket of -8 to 8 units with the threshold between 2 and 3, worked by hand: 0 reads low, 4 high,
# 2 low, 3 high.
HAND = [bench.Step(0, 0.0, False), bench.Step(4, 4 * LSB, True), bench.Step(2, 2 * LSB, False),
        bench.Step(3, 3 * LSB, True)]


def test_bracket_by_hand():
    below, above = bench.bracket(HAND, -8, 8)
    assert (below.x, above.x) == (2, 3)
    assert bench.threshold_lsb(HAND, -8, 8, VDD) == pytest.approx(2.5)


def test_step_off_the_middle_fails():
    steps = HAND[:2] + [bench.Step(1, LSB, False)] + HAND[3:]
    with pytest.raises(bench.BenchError, match="middle"):
        bench.bracket(steps, -8, 8)


def test_threshold_outside_the_bracket_fails():
    steps = [bench.Step(0, 0.0, False), bench.Step(4, 0.0, False), bench.Step(6, 0.0, False),
             bench.Step(7, 0.0, False)]
    with pytest.raises(bench.BenchError, match="outside the bracket"):
        bench.bracket(steps, -8, 8)


def test_steps_parsed(monkeypatch):
    monkeypatch.setattr(bench, "STEPS", 4)
    steps = bench.parse_steps(_step_lines([(step.x, step.diff, step.high) for step in HAND]), VDD)
    assert [(step.x, step.high) for step in steps] == [(0, False), (4, True), (2, False), (3, True)]


def test_undecided_output_fails(monkeypatch):
    monkeypatch.setattr(bench, "STEPS", 4)
    text = _step_lines([(step.x, step.diff, step.high) for step in HAND], outp_high=0.7, outp_low=0.5)
    with pytest.raises(bench.BenchError, match="had not decided"):
        bench.parse_steps(text, VDD)


def test_decided_just_past_half_the_supply(monkeypatch):
    monkeypatch.setattr(bench, "STEPS", 4)
    steps = [(step.x, step.diff, step.high) for step in HAND]
    # the outputs must stand more than VDD/2 (0.6 V) apart
    assert len(bench.parse_steps(_step_lines(steps, outp_high=0.91, outp_low=0.3), VDD)) == 4
    with pytest.raises(bench.BenchError, match="had not decided"):
        bench.parse_steps(_step_lines(steps, outp_high=0.89, outp_low=0.3), VDD)


def test_missing_step_fails(monkeypatch):
    monkeypatch.setattr(bench, "STEPS", 4)
    with pytest.raises(bench.BenchError, match="expected 4 bisection steps"):
        bench.parse_steps(_step_lines([(step.x, step.diff, step.high) for step in HAND[:3]]), VDD)


def test_garbled_step_fails(monkeypatch):
    monkeypatch.setattr(bench, "STEPS", 4)
    text = _step_lines([(step.x, step.diff, step.high) for step in HAND]).replace("diff 0 ", "diff nan ")
    with pytest.raises(bench.BenchError):
        bench.parse_steps(text, VDD)
    with pytest.raises(bench.BenchError, match="unparsed step line"):
        bench.parse_steps("step 0 x 0 diff\n", VDD)


# SPREAD

def test_spread_from_unequal_values_in_both_orders():
    assert bench.spread({"steady": -0.10, "plus256": -0.13, "minus256": -0.02}) == \
        pytest.approx((0.11, "plus256", "minus256"))
    assert bench.spread({"minus256": -0.02, "plus256": -0.13, "steady": -0.10}) == \
        pytest.approx((0.11, "plus256", "minus256"))


def test_spread_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.spread({})
