import math

import pytest

from piers import spice
from piers.bench import trnoise


def test_every_transistor_of_the_comparator_gets_a_source():
    devices = trnoise.transistors()
    assert len(devices) == 23
    paths = {device.path: device for device in devices}
    assert (paths["xpair.xm1"].drain, paths["xpair.xm1"].source) == ("xdut.p", "xdut.tail")
    assert (paths["xpair.xm2"].drain, paths["xpair.xm2"].source) == ("xdut.q", "xdut.tail")
    assert (paths["xm0"].drain, paths["xm0"].source) == ("xdut.tail", "0")
    assert paths["xlatch.xm5"].source == "VDD"
    assert (paths["xlatch.xm3"].drain, paths["xlatch.xm3"].source) == ("xdut.ln", "xdut.p")
    assert paths["xpair.xm1"].probe("xdut", "sid") == "@n.xdut.xpair.xm1.nsg13_lv_nmos[sid]"
    assert paths["xlatch.xm7"].probe("xdut", "sid") == "@n.xdut.xlatch.xm7.nsg13_lv_pmos[sid]"


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(trnoise.CheckError, match="missing"):
        trnoise.transistors(tmp_path / "strongarm.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt strongarm INP INN CLK OUTP OUTN VDD VSS\nXM1\n.ends\n", "no master"),
    (".subckt strongarm INP INN CLK OUTP OUTN VDD VSS\nR1 a b 1k\n.ends\n", "not read"),
    (".subckt strongarm INP INN CLK OUTP OUTN VDD VSS\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n", "no .ends"),
    (".subckt strongarm INP INN CLK OUTP VDD VSS\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n", "ports"),
    (".subckt strongarm INP INN CLK OUTP OUTN VDD VSS\nX1 a b c other\n.ends\n", "neither"),
    (".subckt strongarm INP INN CLK OUTP OUTN VDD VSS\n.ends\n", "no kit MOS"),
    (".subckt other A\n.ends\n", "no subcircuit strongarm"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    path = tmp_path / "strongarm.spice"
    path.write_text(text)
    with pytest.raises(trnoise.CheckError, match=message):
        trnoise.transistors(path)


@pytest.mark.parametrize("figures, worst", [
    ({"tt": 0.16, "ss_hot": 0.20, "ff_hot": 0.18}, "ss_hot"),
    ({"ff_hot": 0.18, "ss_hot": 0.20, "tt": 0.16}, "ss_hot"),
    ({"tt": 0.21, "ss_hot": 0.20}, "tt"),
    ({"ss_hot": 0.20, "tt": 0.21}, "tt"),
])
def test_worst_corner_in_either_order(figures, worst):
    assert trnoise.worst_corner(figures) == worst


def test_no_figures_has_no_worst_corner():
    with pytest.raises(trnoise.CheckError):
        trnoise.worst_corner({})


def test_levels_are_symmetric_and_enough():
    values = trnoise.levels(100e-6)
    assert len(values) >= 1000
    assert max(values) == pytest.approx(300e-6) and min(values) == pytest.approx(-300e-6)
    assert values == trnoise.levels(100e-6)


def test_decisions_need_every_cycle():
    log = "d0 = 1.2\nd1 = 0.001\nd2 = 1.19\n"
    assert trnoise.decisions(log, 3, 1.2) == [True, False, True]
    with pytest.raises(spice.SimulationError, match="d3"):
        trnoise.decisions(log, 4, 1.2)
    with pytest.raises(spice.SimulationError, match="not a number"):
        trnoise.decisions("d0 = 1.2\nd1 = nan?\n", 2, 1.2)


def test_hand_estimate_by_hand():
    corner = spice.Corner("tt", "tt", 1.2, 27)
    kt = trnoise.BOLTZMANN * 300.15
    devices = trnoise.transistors()
    pair = next(index for index, device in enumerate(devices) if device.path == trnoise.PAIR_DEVICE)
    densities = [0.0] * len(devices)
    densities[pair] = 4 * kt * 1e-3  # gamma 1 at gm 1 mS
    figures = {"gm_pair": 1e-3, "ids_pair": 50e-6, "c_p": 25e-15, "vth_latch": 0.5}
    sigma, gamma = trnoise.hand_sigma(corner, figures, densities, devices)
    assert gamma == pytest.approx(1.0)
    # 4 kT / (20 / V x 25 fF x 0.5 V) = 6.6e-8 V2
    assert sigma == pytest.approx(math.sqrt(4 * kt / (20 * 25e-15 * 0.5)))
    assert sigma == pytest.approx(257.4e-6, rel=1e-3)


def _result(noise, hand, low, high):
    fit = trnoise.probit.Fit(0.0, (low + high) / 2, low, high, 1000, 0.99)
    return trnoise.Result("tt", noise, 0.2, hand, 0.8, fit)


def test_agreement_edges():
    assert _result(200e-6, 200e-6, 180e-6, 220e-6).agrees
    assert not _result(221e-6, 200e-6, 180e-6, 220e-6).agrees
    assert not _result(179e-6, 200e-6, 180e-6, 220e-6).agrees


def test_factor_of_two_against_the_hand_estimate_is_caught():
    assert "within" in trnoise.report(_result(200e-6, 200e-6, 180e-6, 220e-6))
    assert "OUTSIDE" in trnoise.report(_result(200e-6, 100e-6, 180e-6, 220e-6))
    assert "OUTSIDE" in trnoise.report(_result(200e-6, 400e-6, 180e-6, 220e-6))


def test_settle_sequence_alternates():
    values = trnoise.settle_inputs(100e-6)
    assert [value > 0 for value in values] == [True, False, False, True, True, False, False, True]
    assert min(abs(value) for value in values) == pytest.approx(10e-6)


@pytest.mark.parametrize("ratio, inside", [(1.41, True), (1.42, False), (0.71, True), (0.70, False)])
def test_hand_ratio_just_inside_and_past_each_bound(ratio, inside):
    text = trnoise.report(_result(200e-6, 200e-6 / ratio, 180e-6, 220e-6))
    assert ("within" in text) == inside and ("OUTSIDE" in text) != inside


def test_include_loop_and_double_definition_fail(tmp_path):
    (tmp_path / "a.spice").write_text('.include "b.spice"\n')
    (tmp_path / "b.spice").write_text('.include "a.spice"\n')
    with pytest.raises(trnoise.CheckError, match="includes itself"):
        trnoise.transistors(tmp_path / "a.spice")
    (tmp_path / "c.spice").write_text(".subckt strongarm INP INN CLK OUTP OUTN VDD VSS\n.ends\n"
                                      ".subckt strongarm INP INN CLK OUTP OUTN VDD VSS\n.ends\n")
    with pytest.raises(trnoise.CheckError, match="defined twice"):
        trnoise.transistors(tmp_path / "c.spice")
